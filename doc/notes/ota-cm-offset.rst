OTA output common mode 0.13 V below VCM
=======================================

The first OTA settled its output common mode at 0.34 to 0.42 V instead of VCM (0.5 V).
The NMOS loads (W = 4 um) and the CMC diode (W = 2 um) had different finger widths, and so did the PMOS tail (16 um) and the bias diode (4 um).
The narrow-width shift of the threshold made the load-to-diode current ratio 2.1 to 2.2 instead of 2, and the degenerated CMFB pairs (about 6 uS each) could only absorb that imbalance with a 0.1 V error.
Every mirror device was redrawn in 2 um fingers (nf = W/2), after which the output common mode is 0.517 to 0.525 V at tt, ss_cold and ff_hot.
