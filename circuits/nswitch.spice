* ============================================================================
* nswitch.spice           NMOS switch for nodes near vcmi
* ============================================================================

.subckt nswitch a b en vss
XMN a en b vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ Vgs 1.17 V at vcmi even at ss_cold, about 2 kohm
.ends nswitch
