Drive junctions taken as unshared fingers
=========================================

The schematic gave every finger of the drive's m = 2 to 44 devices the junctions of a lone 5 um device (1.45 um2 and 10.58 um on each side). In the drawn drive neighbouring fingers share their source and drain stripes, and Magic extracts 0.75 um2 and 5.3 um for an inner stripe's share and 1.475 um2 and 10.59 um for an outer one, so the schematic carried twice the drain capacitance of the layout on DP, DN and the chain nodes. The fingered devices of sirta_drive now carry the drawn averages (for example ad = 0.75, as = 0.783, pd = 5.3, ps = 5.54 on the m = 44 PMOS), and the chopper's driver carries the same values, since it copies the chain device for device.
