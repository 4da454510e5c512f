Op-amp latched with its outputs at VDD
======================================

The first version drove the output PMOS from CMC and let the output NMOS follow the first stage. In unity gain, as during reset, the operating point settled with both outputs and both inputs at VDD: the PMOS input pair was cut off, so the first stage pulled X to ground, the output NMOS turned off and nothing could pull the outputs down. The state is stable and can be reached by any transient that lifts the output common mode above about 1.1 V. The CMFB now drives NMOS sinks (XM7P, XM7N) and the PMOS side is a fixed current. At full CMFB swing the sinks take 75 uA against 55 uA of PMOS current, so the outputs are pulled down even when the input pair is off. The operating point in opamp_loop and the power-up transient in int1_step now start in the intended state at every corner.
