opamp_pm, attempt 3: larger Miller capacitors with twice the first stage current

Change: the first stage of sirta_opamp doubled in current and the Miller capacitors raised by 1.8 to keep GBW. XMT, XMTV, XMTC, the cascodes XM1C to XM4C and the loads XM3/XM4 double their fingers and width, and XR3/XR4 go to W = 2.82 um, so every first-stage current doubles at the same voltages. The input pair XM1/XM2 is kept, so the input capacitance does not grow. Its gm rises by 1.79 at ss_cold, 125 C, because the pair leaves weak inversion. XCC1A to XCC2B go from 2 to 4 fingers of W = 16.2 um (W = 64.8 um, 1.8 times the gate area). XRZA/XRZB go from L = 11.725 to 6 um, chosen from 6, 7 and 8 um on loop_check's ss_cold, 125 C deck (REF high, P1 high state). In that deck the op-amp draws 354 uA at ss_cold, 125 C against 243 uA before.

Figures are from `signoff sim benches/design.toml loop_check_schematic --corner ss_cold --at temp=-40,125`, with the schematic op-amp and the extracted bridge and drive. Each is the worst of the four REF and P1 states, which agree within 0.01 deg.

| ss_cold | Loop unity gain | PM | GM | -180 deg crossing | GBW |
|---|---|---|---|---|---|
| -40 C, before | 32.11 MHz | 35.2 deg | 10.05 dB | 63.3 MHz | 28.74 MHz |
| -40 C, after | 23.80 MHz | 36.1 deg | 13.19 dB | 60.3 MHz | 22.56 MHz |
| 125 C, before | 36.76 MHz | 19.2 deg | 5.05 dB | 51.0 MHz | 34.56 MHz |
| 125 C, after | 27.23 MHz | 28.0 deg | 8.49 dB | 49.3 MHz | 26.00 MHz |

Result: the phase margin at ss_cold, 125 C rises by 8.8 deg to 28.0 deg, about what the shorter resistor of attempt 1 gave alone, and GBW at ss_cold, -40 C falls to 22.6 MHz. That loss comes mostly from the shorter resistor, which lowered GBW there to 22.8 MHz on its own at L = 6 um (loop_check's ss_cold deck at -40 C, REF high, P1 high state, with only the resistor changed). The -180 deg crossing stays near 50 MHz. A larger Cc barely moves the output pole once Cc is well above the Miller node's capacitance, so the pair of non-dominant poles stays near the loop's unity gain. Three times the current with 2.7 times Cc read 29.9 deg at 6 um on the same deck. Reverted.
