VCM drift over temperature
==========================

VCM was first taken as the gate voltage of a diode-connected NMOS plus the drop of a resistor, both fed by a copy of the core current.
The diode's negative temperature coefficient was larger than the resistor drop could cancel without driving the NMOS into weak inversion, where its coefficient grows further, and VCM spanned 0.53 to 0.63 V from -40 to 125 C.
The self-cascode diode of the NMOS mirror was found to sit near its zero-temperature-coefficient point at the constant-gm current (0.77 V within 21 mV at every corner and temperature).
VCM is now divided from a replica of that diode by a 16-unit res_high_po divider, 11 units below VCM, and spans 0.493 to 0.510 V.
