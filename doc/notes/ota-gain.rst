OTA open-loop gain of 25 dB with short input devices
====================================================

With L = 0.5 um the lvt input pair showed gds = 5.1 uS at 9.4 uA, and the open-loop gain was only 25 dB, which would leave a 14 % error in the integrator step.
The input pair was lengthened to L = 1 um (W = 12 um) and the NMOS loads to L = 2 um, which gives 1.5 uS and 1.3 uS and an open-loop gain of 33 dB at tt.
The remaining static error is about 5 % and scales the integrator and feedforward paths alike, so the comparator's sign decision is unchanged, and the modulator's bit mean is insensitive to it.
