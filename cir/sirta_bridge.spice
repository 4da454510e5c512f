* the drawn bridge is simulated from its own extraction, to which layout/extract.py adds each
* segment's poly-to-substrate capacitance. none is estimated here, because a device that the layout lacks fails lvs
.subckt sirta_bridge DP DN YP YN VSS

* cs
XCSP1 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP2 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP3 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSP4 MP DP sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rs
XRSP1 MP RSP1 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP2 RSP1 RSP2 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP3 RSP2 RSP3 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP4 RSP3 RSP4 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP5 RSP4 RSP5 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP6 RSP5 RSP6 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP7 RSP6 RSP7 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP8 RSP7 RSP8 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP9 RSP8 RSP9 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP10 RSP9 RSP10 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP11 RSP10 RSP11 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP12 RSP11 RSP12 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP13 RSP12 RSP13 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP14 RSP13 RSP14 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP15 RSP14 RSP15 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSP16 RSP15 XP sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term

* cp
XCPP1 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP2 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP3 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPP4 XP VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rp
XRPP1 XP RPP1 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP2 RPP1 RPP2 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP3 RPP2 RPP3 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP4 RPP3 RPP4 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP5 RPP4 RPP5 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP6 RPP5 RPP6 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP7 RPP6 RPP7 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP8 RPP7 RPP8 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP9 RPP8 RPP9 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP10 RPP9 RPP10 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP11 RPP10 RPP11 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP12 RPP11 RPP12 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP13 RPP12 RPP13 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP14 RPP13 RPP14 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP15 RPP14 RPP15 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPP16 RPP15 YP sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term

* cs
XCSN1 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN2 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN3 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCSN4 MN DN sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rs
XRSN1 MN RSN1 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN2 RSN1 RSN2 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN3 RSN2 RSN3 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN4 RSN3 RSN4 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN5 RSN4 RSN5 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN6 RSN5 RSN6 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN7 RSN6 RSN7 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN8 RSN7 RSN8 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN9 RSN8 RSN9 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN10 RSN9 RSN10 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN11 RSN10 RSN11 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN12 RSN11 RSN12 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN13 RSN12 RSN13 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN14 RSN13 RSN14 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN15 RSN14 RSN15 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRSN16 RSN15 XN sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term

* cp
XCPN1 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN2 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN3 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included
XCPN4 XN VSS sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 ; 1.25 pf unit, edge term included

* rp
XRPN1 XN RPN1 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN2 RPN1 RPN2 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN3 RPN2 RPN3 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN4 RPN3 RPN4 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN5 RPN4 RPN5 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN6 RPN5 RPN6 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN7 RPN6 RPN7 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN8 RPN7 RPN8 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN9 RPN8 RPN9 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN10 RPN9 RPN10 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN11 RPN10 RPN11 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN12 RPN11 RPN12 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN13 RPN12 RPN13 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN14 RPN13 RPN14 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN15 RPN14 RPN15 sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term
XRPN16 RPN15 YN sky130_fd_pr__res_generic_po W=0.8 L=61.74 ; 16 x 4 kohm, 0.8 um trades substrate load against the poly cd term

.ends sirta_bridge
