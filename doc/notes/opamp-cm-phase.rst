Common-mode loop phase margin at ss
===================================

The CMFB loop first showed 40 to 42 deg of phase margin at ss, -40 and 125 C. The first-stage common mode is held by two long triode devices into the load gates (CMX), which act only up to a few MHz, and above that the common mode of X floated and added a pole inside the CMFB loop. A 0.2 pF MIM capacitor from each X node to CMX keeps X low for common mode at high frequency, while the differential currents cancel at CMX. The CMFB phase margin rose to 84 to 92 deg and the differential margin dropped by about 3 deg from the extra load on X.
