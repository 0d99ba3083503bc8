* =============================================================================
* pump.spice    Folded transconductor pump with six-bit gain trim
* =============================================================================

.subckt pump VDD VSS IB_SSPD TAIL DP DN PMP PMPB EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCTRL

* -----------------------------------------------------------------------------
* Tail and bias copies
* -----------------------------------------------------------------------------
XPB    IB_SSPD  IB_SSPD  VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ diode for the 10 uA from bias, also mirrored by the sampler
XPT    PT       TB       VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail, twice the core current
XPE    TAIL     ENB      PT       VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ enable, 10 mV drop
XIP    ENB      EN       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XIN    ENB      EN       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XBP    NBO      IB_SSPD  VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the NMOS bias diode
XBN    NBO      NBO      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* The bias gates are decoupled, because the drains of the keep-alive
* sinks and the tail swing with every sample and would otherwise kick them
* for several reference cycles.
XCB1   IB_SSPD  VDD      sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                      $ 0.45 pF
XCB2   NBO      VSS      sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                      $ 0.45 pF

* -----------------------------------------------------------------------------
* Tail from a PMOS constant-gm core
* -----------------------------------------------------------------------------
* The core's unit device is a copy of a pair device with its well on its
* source, and the tail is twice the core current, so at balance each pair
* device runs at the unit's density and its gm follows 1/R of the filter's
* poly.
XQ1    G1       G1       VDD      VDD  sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit, copy of a pair device
XQ2    D2       G1       S2       S2   sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 m=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ K = 4 units, own well
XRQ1   VDD      RQ1      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ2   RQ1      RQ2      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ3   RQ2      RQ3      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ4   RQ3      RQ4      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ5   RQ4      RQ5      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ6   RQ5      RQ6      VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment
XRQ7   RQ6      S2       VSS       sky130_fd_pr__res_high_po w=1.41 l=19.06 $ filter segment, 32.7 kOhm in all
XQ3    D2       D2       VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ forces equal branch currents
XQ4    G1       D2       VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XQ3
XQ5    TB       D2       VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the core current
XQ6    TB       TB       VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ tail diode
XCB6   TB       VDD      sky130_fd_pr__cap_mim_m3_1 w=15 l=15                                      $ 0.45 pF, keeps the tail steady through a sample
XCB7   G1       VDD      sky130_fd_pr__cap_mim_m3_1 w=5 l=5                                        $ 50 fF, holds the core's gate-source voltage through VDD steps

* start-up
* SU stays high while D2 is below an NMOS threshold and pulls G1 down.
XQS1   SU       VSS      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ weak pull-up, under 1 uA
XQS2   SU       D2       VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ senses the running core
XQS3   G1       SU       VSS      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick into the core

* -----------------------------------------------------------------------------
* Folding
* -----------------------------------------------------------------------------
* Each pair drain sits on a 20 uA sink and an LVT cascode near 0.2 V,
* far below the pair's gates near 0.8 V. The sinks carry more than the
* tail, so neither folded branch ever runs dry and its mirror node stays
* fast.
XKP    DP       NBO      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
XKN    DN       NBO      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 20 uA
XCGP   VCG      IB_SSPD  VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XCGN   VCG      VCG      VSS      VSS  sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ cascode gate, an NMOS threshold plus overdrive
XCB3   VCG      VSS      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                      $ 0.2 pF
XCP    PA       VCG      DP       VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ hold-side cascode
XCN    PC       VCG      DN       VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ VREF-side cascode

* -----------------------------------------------------------------------------
* Loads
* -----------------------------------------------------------------------------
* The VREF-side branch feeds the up units directly, and the hold-side
* branch the down units through a fold. Each unit diode is 40 units.
XLC    PC       PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=40 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ VREF-side load, source-side diode
XLA    PA       PA       VDD      VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ hold-side load, small so that PA is fast
XFA    NB       PA       VDD      VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ folds the hold side down, 1:1
XLB    NB       NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=40 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ sink-side diode

* -----------------------------------------------------------------------------
* Output units, binary groups
* -----------------------------------------------------------------------------
* Every unit stays biased, and a group left out is steered into DUMP, so
* the trim puts no switch resistance in series with the mirror gates.
XI0P   TRIM0B   TRIM0    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI0N   TRIM0B   TRIM0    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU0    PU0      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT0   YU       TRIM0B   PU0      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUO0   DUMP     TRIM0    PU0      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD0    ND0      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT0   YD       TRIM0    ND0      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDO0   DUMP     TRIM0B   ND0      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI1P   TRIM1B   TRIM1    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI1N   TRIM1B   TRIM1    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU1    PU1      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT1   YU       TRIM1B   PU1      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUO1   DUMP     TRIM1    PU1      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD1    ND1      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=2 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT1   YD       TRIM1    ND1      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDO1   DUMP     TRIM1B   ND1      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI2P   TRIM2B   TRIM2    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI2N   TRIM2B   TRIM2    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU2    PU2      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT2   YU       TRIM2B   PU2      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUO2   DUMP     TRIM2    PU2      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD2    ND2      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=4 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT2   YD       TRIM2    ND2      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDO2   DUMP     TRIM2B   ND2      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI3P   TRIM3B   TRIM3    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI3N   TRIM3B   TRIM3    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU3    PU3      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT3   YU       TRIM3B   PU3      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUO3   DUMP     TRIM3    PU3      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD3    ND3      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=8 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT3   YD       TRIM3    ND3      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO3   DUMP     TRIM3B   ND3      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI4P   TRIM4B   TRIM4    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI4N   TRIM4B   TRIM4    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU4    PU4      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT4   YU       TRIM4B   PU4      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUO4   DUMP     TRIM4    PU4      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD4    ND4      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=16 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT4   YD       TRIM4    ND4      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO4   DUMP     TRIM4B   ND4      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XI5P   TRIM5B   TRIM5    VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XI5N   TRIM5B   TRIM5    VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XU5    PU5      PC       VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XUT5   YU       TRIM5B   PU5      VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUO5   DUMP     TRIM5    PU5      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XD5    ND5      NB       VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=32 ad=0.122 as=0.122 pd=1.42 ps=1.42
XDT5   YD       TRIM5    ND5      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XDO5   DUMP     TRIM5B   ND5      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* -----------------------------------------------------------------------------
* Output cascodes
* -----------------------------------------------------------------------------
* The cascodes hold the unit drains near their diodes' level, so the
* short units copy their diodes whatever VCTRL is. Each bias stack is a
* unit diode under a cascode diode at 10 uA.
XCU    ZU       CU       YU       VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ up cascode
XCD    ZD       CD       YD       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ down cascode
XSPA   SU1      SU1      VDD      VDD  sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=22 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit diodes at the units' density
XSPB   CU       CU       SU1      VDD  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of XCU
XSPI   CU       NBO      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA
XSNA   SD1      SD1      VSS      VSS  sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=22 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ unit diodes at the units' density
XSNB   CD       CD       SD1      VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ copy of XCD
XSNI   CD       IB_SSPD  VDD      VDD  sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA
XCB4   CU       VDD      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                      $ 0.2 pF
XCB5   CD       VSS      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                      $ 0.2 pF

* -----------------------------------------------------------------------------
* Steering
* -----------------------------------------------------------------------------
* The units run continuously and are steered into DUMP outside the pulse,
* so the mirror gates are never kicked by a switched source.
XSUN   VCTRL    PMP      ZU       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUP   VCTRL    PMPB     ZU       VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUM   DUMP     PMPB     ZU       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSUQ   DUMP     PMP      ZU       VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDN   VCTRL    PMP      ZD       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDP   VCTRL    PMPB     ZD       VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDM   DUMP     PMPB     ZD       VSS  sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSDQ   DUMP     PMP      ZD       VDD  sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* -----------------------------------------------------------------------------
* DUMP follows VCTRL
* -----------------------------------------------------------------------------
* A unity-gain buffer holds DUMP at VCTRL, so the steered drains do not
* jump and the switches to VCTRL leak nothing while idle.
XOT    OT       NBO      VSS      VSS  sky130_fd_pr__nfet_01v8 w=2 l=1 m=3 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 30 uA, above the largest steered current
XOA    OA       VCTRL    OT       VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ LVT for VCTRL down to 0.3 VDD
XOB    DUMP     DUMP     OT       VSS  sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XOA
XOP    OA       OA       VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XOQ    DUMP     OA       VDD      VDD  sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XCM    DUMP     VSS      sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                      $ 0.2 pF, absorbs the steering steps
Cw1    VCTRL    VSS 3f
Cw2    DP       VSS 2f
Cw3    DN       VSS 2f
Cw4    PC       VSS 2f
Cw5    NB       VSS 2f

.ends pump
