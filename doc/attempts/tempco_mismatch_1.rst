Tempco over mismatch, attempt 1 (kept)
======================================

Change: Q1 of 25 and Q8 of 200 npn13G2 units in a 17 x 17 array with its ring of dummies (nine and
72 units before), R1 of two 186.65 um units (two of 200 um before) so that the nominal slope at tt
is near zero and centred between the crossings of the MOS against the rhigh and npn corners, and
the ladder 1.1% shorter to keep midscale near 604 mV.

Run: the row tempco_mismatch in the clean-clone CI run (signoff run of signoff/assra.toml, both
drawn blocks extracted), 30 samples at tt, each after its own trim at 27 C.

Result: 1 of 30 above 60 ppm/C, 89.6 ppm/C at sample 13 (the next 58.0); mean 22.4, sigma
18.6 ppm/C; slope sigma 17.5 uV/C. With R1 of 374 um, before the slope was centred between the
crossings, 2 of 30 (86.2 and 61.5). Before the change, 10 samples of the extracted core (tempco
bench on commit 39a61c8) gave 4 of 10 above 60 ppm/C, sigma 40.6 and a worst of 124.5 ppm/C.

Details and the table of the 30 samples: doc/tempco_mismatch.rst.
