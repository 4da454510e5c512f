Op-amp compensation against the double-injection loop
======================================================

The first integrator's differential loop, measured by double injection, has 19.2 deg of phase margin at ss_cold, 125 C with the schematic op-amp. Three changes to the op-amp's compensation were tried against it, and none reaches the 55 deg of opamp_pm. The best, six times the output stage current, gives 43.6 deg at ss_cold, 125 C. Every change was reverted.

Bench
-----

loop_check takes the op-amp from its extraction. With ``--schematic-opamp`` it keeps the op-amp's schematic and still takes the drive and bridge from their extractions, so a schematic change can be compared with the schematic's own baseline on the same circuit. benches/design.toml runs it as loop_check_schematic::

   signoff sim benches/design.toml loop_check_schematic --corner ss_cold --at temp=-40,125

The schematic op-amp reads 19.2 deg at ss_cold, 125 C on this bench. The 18.5 deg read earlier came from the cell file in which the schematic drive and bridge stood beside their extracted copies (note "First-integrator loop by double injection", section "Bench failure: schematic op-amp in a command bench"). The schematic's GBW at ss_cold, -40 C is 28.7 MHz, 3.0 MHz above opamp_loop's 25.7 MHz on the extracted op-amp, so a change that lowers the schematic's GBW there would fail opamp_gbw once drawn.

Where the phase is lost
-----------------------

The figures in this section come from loop_check's ss_cold, 125 C deck in the REF high, P1 high state, with the schematic op-amp and the extracted drive and bridge.

At the operating point one input transistor (XM1) has a gm of 0.84 mS at 56 uA. The output nmos XM5P has 0.36 mS at 29 uA and the pmos XM6P 0.49 mS at 43 uA. Each MOS capacitor of the Miller pair (XCC1A) has 5.3 pF of gate capacitance, so Cc is 2.7 pF a side and gm1/(2 pi Cc) is about 50 MHz.

The loop's phase falls away from an integrator's well below its unity gain of 36.8 MHz. It lags -90 deg by 13 deg at 10 MHz, 36 deg at 20 MHz and 58 deg at 30 MHz, while its magnitude falls no faster than 1/f up to 20 MHz. A rational fit of the loop gain from 2 to 200 MHz (two zeros, four poles, within 28 % in magnitude, so only a guide) places a pair of non-dominant poles near 25 MHz with a Q of about 0.6 and the nulling resistor's zero near 16 MHz. The output pole and the pole of XRZ with the Miller node's capacitance therefore sit below the loop's unity gain. The nulling resistor's zero props up the gain near unity and hides them from the single injection.

The output stage sees the op-amp's input capacitance through C_int, because at these frequencies C_int is far larger than the capacitance at YP. The ratio of the loop gain to the op-amp's gain in the voltage-injection run, where the op-amp input is driven from an ideal source, lags by 17 deg at 10 MHz and 33 deg at 20 MHz. With the output stage six times stronger (attempt 2) it still lags by 15 deg at 20 MHz and 24 deg at 40 MHz, so part of the loss does not follow the output stage and is out of the compensation's reach.

Attempts
--------

Each attempt has its own record (opamp_pm, attempts 1 to 3). The figures are the worst of the four REF and P1 states of loop_check_schematic at ss_cold.

=========================================  ========  ========  ===========  ========
Change                                     PM        PM        GBW          Op-amp
                                           -40 C     125 C     -40 C        current
=========================================  ========  ========  ===========  ========
None (baseline)                            35.2 deg  19.2 deg  28.74 MHz    243 uA
XRZ at L = 7.5 um                          37.3 deg  27.5 deg  23.83 MHz    243 uA
Output stage x6, XCB area x2, XRZ 2 um     56.9 deg  43.6 deg  32.73 MHz    673 uA
First stage x2, Cc x1.8, XRZ 6 um          36.1 deg  28.0 deg  22.56 MHz    354 uA
=========================================  ========  ========  ===========  ========

The currents are the op-amp's supply current at ss_cold, 125 C in the REF high, P1 high deck. The resistor alone helps by 8 deg and costs GBW at -40 C. More output current is the only change that moves the non-dominant poles, and it saturates. A probe with ten times the output stage read 49.1 deg at ss_cold, 125 C. Raising Cc with the first stage current leaves the output pole where it is and gives about what the resistor gives alone.

Since attempt 2 misses at ss_cold, 125 C, tt and ff_hot were not run. Reducing the op-amp's input capacitance (a narrower input pair) or the resistance between C_int and the op-amp input could act on the part of the loss that the compensation cannot reach. Neither was tried here.
