Op-amp latched with its outputs at VDD
======================================

The first version drove the output PMOS from CMC and let the output NMOS follow the first stage. In unity gain, as during reset, the operating point settled with both outputs and both inputs at VDD: the PMOS input pair was cut off, so the first stage pulled X to ground, the output NMOS turned off and nothing could pull the outputs down. The state is stable and can be reached by any transient that lifts the output common mode above about 1.1 V. The CMFB now drives NMOS sinks (XM7P, XM7N) and the PMOS side is a fixed current. At full CMFB swing the sinks take twelve times the CMC diode's current, 73 uA against 44 uA of PMOS current at tt (43 against 27 uA at ss_cold, -40 C, 103 against 68 uA at ff_hot, 125 C), so the outputs are pulled down even when the input pair is off. With the output chopper inside the op-amp the state is still reached once at power-up, and left within 4 us (see Op-amp start-up through both latched states).
