opamp_pm, attempt 1: shorter nulling resistor

Change: XRZA and XRZB in sirta_opamp from L = 11.725 um to 7.5 um (W = 1.41 um unchanged), which takes the nulling resistor to 0.64 of its value and moves its zero up toward the output pole. The length was chosen from a sweep of L from 1.5 to 24 um on loop_check's ss_cold, 125 C deck (REF high, P1 high state), where 6 to 9 um gave the most margin (26 to 28 deg) and both shorter and longer resistors gave less (14.3 deg at 3 um, 6.0 deg at 18 um).

Figures are from `signoff sim benches/design.toml loop_check_schematic --corner ss_cold --at temp=-40,125`, with the schematic op-amp and the extracted bridge and drive. Each is the worst of the four REF and P1 states, which agree within 0.01 deg.

| ss_cold | Loop unity gain | PM | GM | -180 deg crossing | GBW |
|---|---|---|---|---|---|
| -40 C, before | 32.11 MHz | 35.2 deg | 10.05 dB | 63.3 MHz | 28.74 MHz |
| -40 C, after | 25.60 MHz | 37.3 deg | 12.28 dB | 60.9 MHz | 23.83 MHz |
| 125 C, before | 36.76 MHz | 19.2 deg | 5.05 dB | 51.0 MHz | 34.56 MHz |
| 125 C, after | 29.83 MHz | 27.5 deg | 7.63 dB | 51.0 MHz | 28.12 MHz |

Result: the phase margin at ss_cold, 125 C rises by 8.3 deg to 27.5 deg, far from 55 deg, and GBW at ss_cold, -40 C falls by 4.9 MHz to 23.8 MHz. opamp_loop's recorded GBW on the extracted op-amp is 3.0 MHz below the schematic's there (25.7 against 28.7 MHz), so this change would fail opamp_gbw as well. The -180 deg crossing does not move (51.0 MHz). The loop's non-dominant poles lie near 25 MHz, below its unity gain (note "Op-amp compensation against the double-injection loop", section "Where the phase is lost"), and the resistor only trades the lift that its zero gives the gain near unity against them. Reverted.
