Extracted bridge margin at ss_cold, 125 C
=========================================

The first extraction of the drawn bridge gave an ideal bitstream mean of 0.914 in bridge_phase at ss_cold, 125 C, above the 0.9 limit of the specification.
The schematic with the first cut's substrate estimates gave 0.839 at the same point, and the bare schematic 0.810.

Two causes were found, each measured by removing it from the extracted netlist and running the same point again.
The poly bodies hold 17.0 fF a segment (8.3 fF of area and 8.7 fF of fringe over their long edges), 271 fF a resistor, against the 133 fF of the first cut's area-only estimate at the typical corner, and they raise the mean by 0.059, of which 0.030 comes from the fringe.
Magic counts met4 over capm as met4 over the bottom plate, which gave 53 fF between the plates of one 1.25 pF unit extracted alone (4.3 %) and 216 fF across each capacitor, and that raised the mean by about 0.036.
In silicon the capm plate lies between the two metals and screens that coupling, and the kit's model already holds the whole unit's capacitance, so this part is an artefact of the extraction.

Each unit's top plate is now reached by a 1 um met4 strip over two columns of via3 instead of a met4 plate over the whole unit, which brings Magic's count down to 5.4 fF a unit.
The met4 tracks of the P and N halves under the array were moved from 1 um to 3.5 um apart, and those above it from 1.5 um to 4 um, because the two halves swing in antiphase.
The mean was then 0.882 at ss_cold, 125 C (bridge_phase, extracted layout), a margin of 0.018, and the whole modulator on that bridge counted 57 ones in 64 cycles there (0.891 in mod), one count from the limit.
The segments were narrowed from 1 um to 0.8 um (16 segments of 61.74 um per resistor), which cuts the bodies' area by a third and their fringe by a fifth (772 fF in all against 1086 fF) while the poly CD term lowers the fast corner a little more.
bridge_phase on the extracted layout now gives 0.870 at ss_cold, 125 C (a margin of 0.030, and 0.874 for the worst of eight mismatch samples) and 0.175 at ff_hot, -40 C (0.172 for the worst sample).

The fringe of each body is taken as that of an isolated line, although the neighbouring segments one micron away shield part of it, so the extracted figure errs towards a higher mean.
