.subckt sirta_bridge DP DN YP YN VSS

* cs
XCSP1 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP2 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP3 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP4 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rs
XRSP1 MP RSP1 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP1A MP VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP1B RSP1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP2 RSP1 RSP2 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP2A RSP1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP2B RSP2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP3 RSP2 RSP3 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP3A RSP2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP3B RSP3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP4 RSP3 RSP4 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP4A RSP3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP4B RSP4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP5 RSP4 RSP5 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP5A RSP4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP5B RSP5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP6 RSP5 RSP6 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP6A RSP5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP6B RSP6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP7 RSP6 RSP7 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP7A RSP6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP7B RSP7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP8 RSP7 RSP8 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP8A RSP7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP8B RSP8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP9 RSP8 RSP9 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP9A RSP8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP9B RSP9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP10 RSP9 RSP10 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP10A RSP9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP10B RSP10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP11 RSP10 RSP11 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP11A RSP10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP11B RSP11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP12 RSP11 RSP12 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP12A RSP11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP12B RSP12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP13 RSP12 RSP13 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP13A RSP12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP13B RSP13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP14 RSP13 RSP14 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP14A RSP13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP14B RSP14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP15 RSP14 RSP15 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP15A RSP14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP15B RSP15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSP16 RSP15 XP sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSP16A RSP15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSP16B XP VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate

* cp
XCPP1 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP2 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP3 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP4 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rp
XRPP1 XP RPP1 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP1A XP VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP1B RPP1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP2 RPP1 RPP2 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP2A RPP1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP2B RPP2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP3 RPP2 RPP3 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP3A RPP2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP3B RPP3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP4 RPP3 RPP4 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP4A RPP3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP4B RPP4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP5 RPP4 RPP5 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP5A RPP4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP5B RPP5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP6 RPP5 RPP6 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP6A RPP5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP6B RPP6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP7 RPP6 RPP7 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP7A RPP6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP7B RPP7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP8 RPP7 RPP8 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP8A RPP7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP8B RPP8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP9 RPP8 RPP9 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP9A RPP8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP9B RPP9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP10 RPP9 RPP10 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP10A RPP9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP10B RPP10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP11 RPP10 RPP11 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP11A RPP10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP11B RPP11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP12 RPP11 RPP12 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP12A RPP11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP12B RPP12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP13 RPP12 RPP13 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP13A RPP12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP13B RPP13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP14 RPP13 RPP14 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP14A RPP13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP14B RPP14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP15 RPP14 RPP15 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP15A RPP14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP15B RPP15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPP16 RPP15 YP sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPP16A RPP15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPP16B YP VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate

* cs
XCSN1 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN2 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN3 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN4 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rs
XRSN1 MN RSN1 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN1A MN VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN1B RSN1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN2 RSN1 RSN2 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN2A RSN1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN2B RSN2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN3 RSN2 RSN3 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN3A RSN2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN3B RSN3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN4 RSN3 RSN4 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN4A RSN3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN4B RSN4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN5 RSN4 RSN5 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN5A RSN4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN5B RSN5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN6 RSN5 RSN6 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN6A RSN5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN6B RSN6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN7 RSN6 RSN7 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN7A RSN6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN7B RSN7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN8 RSN7 RSN8 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN8A RSN7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN8B RSN8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN9 RSN8 RSN9 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN9A RSN8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN9B RSN9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN10 RSN9 RSN10 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN10A RSN9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN10B RSN10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN11 RSN10 RSN11 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN11A RSN10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN11B RSN11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN12 RSN11 RSN12 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN12A RSN11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN12B RSN12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN13 RSN12 RSN13 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN13A RSN12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN13B RSN13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN14 RSN13 RSN14 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN14A RSN13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN14B RSN14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN15 RSN14 RSN15 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN15A RSN14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN15B RSN15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRSN16 RSN15 XN sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRSN16A RSN15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRSN16B XN VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate

* cp
XCPN1 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN2 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN3 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN4 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rp
XRPN1 XN RPN1 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN1A XN VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN1B RPN1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN2 RPN1 RPN2 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN2A RPN1 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN2B RPN2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN3 RPN2 RPN3 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN3A RPN2 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN3B RPN3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN4 RPN3 RPN4 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN4A RPN3 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN4B RPN4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN5 RPN4 RPN5 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN5A RPN4 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN5B RPN5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN6 RPN5 RPN6 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN6A RPN5 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN6B RPN6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN7 RPN6 RPN7 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN7A RPN6 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN7B RPN7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN8 RPN7 RPN8 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN8A RPN7 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN8B RPN8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN9 RPN8 RPN9 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN9A RPN8 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN9B RPN9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN10 RPN9 RPN10 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN10A RPN9 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN10B RPN10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN11 RPN10 RPN11 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN11A RPN10 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN11B RPN11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN12 RPN11 RPN12 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN12A RPN11 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN12B RPN12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN13 RPN12 RPN13 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN13A RPN12 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN13B RPN13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN14 RPN13 RPN14 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN14A RPN13 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN14B RPN14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN15 RPN14 RPN15 sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN15A RPN14 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN15B RPN15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XRPN16 RPN15 YN sky130_fd_pr__res_generic_po W=1 L=78.34 ; 16 x 4 kohm, 1 um trades substrate load against the poly cd term
XBRPN16A RPN15 VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate
XBRPN16B YN VSS sky130_fd_pr__model__parasitic__cap_p2ps W=1 L=39.17 ; half the segment's poly to substrate

.ends sirta_bridge
