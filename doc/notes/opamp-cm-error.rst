Output common-mode error from the PMOS ratio
============================================

After the tail mirror was lengthened to L = 2 um for accuracy, the output PMOS (L = 1 um) was still biased from the same IB diode. Its current came out 40 % above the intended ratio and moved with temperature, and the low-gain CMFB left the output common mode 60 to 90 mV away from VCM. The output PMOS now has its own L = 1 um reference diode fed from the NMOS reference, and its width allows for the higher drain voltage it works at. The output common mode is now within 21 mV of VCM at every corner and both temperatures in opamp_loop.
