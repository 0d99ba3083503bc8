* =============================================================================
* dzpump.spice    Dead-zone charge pump of the frequency-locked helper
* =============================================================================

.subckt dzpump VDD VSS IB_FLL UPZ DNZ EN VCTRL

* -----------------------------------------------------------------------------
* Switch drive
* -----------------------------------------------------------------------------
Xupnand UPZ EN VSS VSS VDD VDD UPX     sky130_fd_sc_hd__nand2_2   $ one small stage on UPZ, a light load for the pfd
Xupinv1 UPX VSS VSS VDD VDD UPA        sky130_fd_sc_hd__clkinv_4  $ taper
Xupinv2 UPA VSS VSS VDD VDD UPB        sky130_fd_sc_hd__clkinv_8  $ about 20 fF of up switch gates, a fast edge
Xdnnand DNZ EN VSS VSS VDD VDD DNX     sky130_fd_sc_hd__nand2_2   $ one small stage on DNZ, a light load for the pfd
Xdninv  DNX VSS VSS VDD VDD DNG        sky130_fd_sc_hd__clkinv_4  $ about 6 fF of down switch gates

* -----------------------------------------------------------------------------
* Reference branches
* -----------------------------------------------------------------------------
* Each reference device sits behind an always-on switch of about one output
* unit's share, so that the mirrors see nearly the outputs' source drop.
XPrefsw PS     VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.35 ad=0.30 as=0.30 pd=2.72 ps=2.72 $ near one unit's 1.2 um share of the up switch
XPdiode IB_FLL IB_FLL PS  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 10 uA unit, Vsd,sat near 0.2 V for 1.2 V output
XPcpysw PC     VSS    VDD VDD sky130_fd_pr__pfet_01v8 w=1.05 l=0.35 ad=0.30 as=0.30 pd=2.72 ps=2.72 $ near one unit's 1.2 um share of the up switch
XPcopy  NB     IB_FLL PC  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  ad=0.696 as=0.696 pd=5.38 ps=5.38 $ one unit, 10 uA into the NMOS diode
XNdiode NB     NB     NS  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 10 uA unit, Vds,sat well under 0.5 V
XNrefsw NS     VDD    VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78 $ one down switch unit

* bias decoupling
* The output gates carry about 35 fF each, and the source nodes swing by
* 0.6 V at every pulse; 2.4 pF keeps the kick on the bias gates near 1%.
XCpbias IB_FLL VDD sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pF against the gate kick
XCnbias NB     VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 $ 2.4 pF against the gate kick

* -----------------------------------------------------------------------------
* Output branches, 5 units
* -----------------------------------------------------------------------------
* The pfd's latch makes every UPZ or DNZ pulse whole, about 230 to 440 ps at
* the least, so the pump always passes it, and its charge is that pulse's
* current plus what the mirror sources give up while the switches are open.
* That charge flows through the filter's resistor and moves the ring's edge;
* five units keep the least pulse's charge at 11 to 33 fC, so that a pulse from
* the zone's edge moves the edge inside the zone and not across it. The
* switches sit at the mirror sources, so their gate charge never reaches
* VCTRL. The up switch is 0.35 um long because a 0.15 um PMOS leaks about
* 40 nA/um at 125 C with its gate at VDD, and an idle switch's leakage flows
* on into VCTRL.
XPsw    XP     UPB    VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.35 m=4  mult=4  ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 6 um, about 80 mV at 50 uA, 3 pA/um off at 125 C
XPout   VCTRL  IB_FLL XP  VDD sky130_fd_pr__pfet_01v8 w=2.4 l=0.3  m=5  mult=5  ad=0.696 as=0.696 pd=5.38 ps=5.38 $ 5 units, about 32 uA from the 7.3 uA of IB_FLL at ss, -40 C
XNout   VCTRL  NB     XN  VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.3  m=5  mult=5  ad=0.348 as=0.348 pd=2.98 ps=2.98 $ 5 units, about 32 uA from the 7.3 uA of IB_FLL at ss, -40 C
XNsw    XN     DNG    VSS VSS sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 m=5  mult=5  ad=0.174 as=0.174 pd=1.78 ps=1.78 $ 3 um, about 50 mV at 50 uA, 0.1 nA/um off at 125 C

* estimated wire loads
Cw1 UPB   VSS 4f $ gate to 4 switch units
Cw2 DNG   VSS 3f $ gate to 5 switch units
Cw3 VCTRL VSS 3f $ output to the filter
Cw4 XP    VSS 3f $ source rail of 5 units
Cw5 XN    VSS 2f $ source rail of 5 units

.ends dzpump
