opamp_pm, attempt 2: six times the output stage current

Change: the output stage of sirta_opamp scaled by 6 with the Miller capacitors (XCC*) kept, so that gm2 rises while GBW stays set by gm1 and Cc. XM5P/XM5N go from 14 to 84 fingers (W = 163.8 um), XM6P/XM6N from 10 to 60 fingers (W = 840 um) and the common-mode sinks XM7P/XM7N from W = 12 to 72 um, so the three keep their current ratios and the CMFB its operating point. XCBA/XCBB go from 32 x 32 to 45.25 x 45.25 um (twice the area) to hold their coupling against the larger pmos gate. XRZA/XRZB go from L = 11.725 to 2 um, because 1/gm2 falls by about 6 and the nulling resistor's pole moves down with the larger Miller node. The resistor length was chosen from 1.2, 2 and 3 um on loop_check's ss_cold, 125 C deck (REF high, P1 high state). In that deck the op-amp draws 673 uA at ss_cold, 125 C against 243 uA before.

Figures are from `signoff sim benches/design.toml loop_check_schematic --corner ss_cold --at temp=-40,125`, with the schematic op-amp and the extracted bridge and drive. Each is the worst of the four REF and P1 states, which agree within 0.01 deg.

| ss_cold | Loop unity gain | PM | GM | -180 deg crossing | GBW |
|---|---|---|---|---|---|
| -40 C, before | 32.11 MHz | 35.2 deg | 10.05 dB | 63.3 MHz | 28.74 MHz |
| -40 C, after | 33.95 MHz | 56.9 deg | 11.97 dB | 98.3 MHz | 32.73 MHz |
| 125 C, before | 36.76 MHz | 19.2 deg | 5.05 dB | 51.0 MHz | 34.56 MHz |
| 125 C, after | 39.21 MHz | 43.6 deg | 7.83 dB | 78.5 MHz | 38.60 MHz |

Result: the best of the three attempts. The phase margin at ss_cold, 125 C rises by 24.4 deg to 43.6 deg and GBW at ss_cold, -40 C rises to 32.7 MHz. The -40 C point passes 55 deg, but 125 C misses it by 11.4 deg, so tt and ff_hot were not run. The -180 deg crossing moves from 51 to 78 MHz. A probe with ten times the output stage (XCB at five times the area, XRZ at L = 2 um) on the same deck read 49.1 deg at ss_cold, 125 C, so more current gives little more margin. Reverted.
