Design failures
===============

Each entry gives what was seen, its cause and the fix.

CSA loop read a negative loop gain at low frequency
---------------------------------------------------

The first csa_loop run at tt and 270 pF gave a loop gain of -59 (35 dB at 180 degrees) below 1 kHz
and a meaningless phase margin. The pole-zero copies and Rd of cr_pz return the CSA output's DC
current to vref, which reaches the pair's reference gate through the 1 kohm of the reference DAC.
That path is positive feedback with a DC loop gain of about A/180, and with cr_pz on the amplifier
side of the break it stayed closed inside the measured loop. cr_pz now hangs on the feedback side of
the break (``csa_fb``), so both paths are opened together and the loop gain reads 87 dB at DC. In
the closed channel nothing changes. The same return path is the cross-talk case of the second plan
review (shared vref), which stays open in the pending list.

The first sk_loop run met the same path one level down: the follower's and both Sallen-Key loops
read 28 dB at 180 degrees below 1 kHz, because the output buffer's divider also returns to vref.
Each shaper stage's input now hangs on the feedback side of the previous stage's break, so the
three loops read 86 dB at DC.

Wide devices outside the kit's model bins
-----------------------------------------

A 1.6 mm wide mirror device failed with "could not find a valid modelname". The g5v0d10v5 models
are binned on the instance's W (at most 1010 um) and L (0.5 um to 20 um), not on W/nf. Wide
devices are split into instances of at most 1000 um.

Instance names that differ only in case
---------------------------------------

The tail fingers Mta to Mth and the tail reference Mtd gave "device already exists": SPICE names
are not case sensitive and the fourth finger was also Mtd. The references are now Mtr and Mnr.
