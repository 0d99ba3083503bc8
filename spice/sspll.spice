* =============================================================================
* sspll.spice    Sub-sampling PLL top, leaf blocks only
* =============================================================================
* The logic's outputs are ports; a bench drives them as preset levels.

.subckt sspll VDD VSS REF CLK_OUT
+ BIAS_EN PRE_EN PRE_MID PRE_LO PRE_HI CNT_EN
+ T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 SLOW
+ SSPD_EN FLL_EN TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 P0 P1 P2 P3 DIV_RSTB
+ DIV8 UPZ DNZ VHI VLO

* -----------------------------------------------------------------------------
* Bias and reference path
* -----------------------------------------------------------------------------
Xbias    VDD VSS BIAS_EN IB_SSPD IB_FLL IB_BANK                 bias
Xrefbuf  VDD VSS REF REFS VREF                                  refbuf
Xpulser  VDD VSS REFS TP_IN TP_OUT SMP SMPB PMP PMPB REFD        pulser

* -----------------------------------------------------------------------------
* Oscillator and band bank
* -----------------------------------------------------------------------------
Xring    VDD VSS VCTRL
+        G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14
+        RING DZU_IN DZU_OUT DZD_IN DZD_OUT TP_IN TP_OUT        ring
Xbankdrv VDD VSS IB_BANK
+        T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 SLOW
+        G0 G1 G2 G3 G4 G5 G6 G7 G8 G9 G10 G11 G12 G13 G14      bankdrv

* -----------------------------------------------------------------------------
* Sub-sampling detector, pump and filter
* -----------------------------------------------------------------------------
Xsampler VDD VSS RING SMP SMPB VREF TAIL DP DN IB_SSPD          sampler
Xpump    VDD VSS IB_SSPD TAIL DP DN PMP PMPB SSPD_EN
+        TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 VCTRL              pump
Xfilter  VCTRL VC1 VSS                                          filter

* -----------------------------------------------------------------------------
* Frequency-locked helper
* -----------------------------------------------------------------------------
Xdivider VDD VSS RING P0 P1 P2 P3 CNT_EN DIV_RSTB REFD DIV DIV8 divider
Xpfd     VDD VSS REFD DIV FLL_EN DZU_IN DZU_OUT DZD_IN DZD_OUT
+        UPZ DNZ                                                pfd
Xdzpump  VDD VSS IB_FLL UPZ DNZ FLL_EN VCTRL                    dzpump

* -----------------------------------------------------------------------------
* Window monitor, presets and output buffer
* -----------------------------------------------------------------------------
Xvcmon   VDD VSS REFS VCTRL VC1 PRE_EN PRE_MID PRE_LO PRE_HI
+        VHI VLO                                                vcmon
Xclkbuf  VDD VSS RING CLK_OUT                                   clkbuf

.ends sspll
