Start-up branch current too high at 1.98 V
==========================================

One 0.42/8 um pull-up carried up to 1.3 uA at 1.98 V, held the kick device
partly on and doubled the core current.

Fix: four 0.42/8 um devices in series. The branch carries 0.19 to 0.59 uA
once the core runs.

Figures come from block-level transients of the bias schematic at the five corners, made while designing.
