* sar8 top level

* Transistor core: raw bits D7..D0 and flags F7..F1
.subckt sar8_core VINP VINN VREFP VREFM VREFN CLK TSEL1 TSEL0
+ D7 D6 D5 D4 D3 D2 D1 D0 F7 F6 F5 F4 F3 F2 F1 VDD VSS

* sampling switches
xbootp VINP TOPP CLK VDD VSS sar_bootstrap
xbootn VINN TOPN CLK VDD VSS sar_bootstrap

* CDAC, P side falls and N side rises on a decision 1
xdacp TOPP VREFP VREFM VREFN BM7 BM6 BM5 BM4 BM3 BM2 BM1 D7 D6 D5 D4 D3 D2 D1 VDD VSS sar_cdac
xdacn TOPN VREFP VREFM VREFN D7 D6 D5 D4 D3 D2 D1 BM7 BM6 BM5 BM4 BM3 BM2 BM1 VDD VSS sar_cdac

* comparator and loop
xcomp TOPP TOPN CKC DP DM VALID VDD VSS sar_comparator
xclock CLK VALID CKC S7 S6 S5 S4 S3 S2 S1 S0 DONE RSTL VDD VSS sar_clkgen
xtimer CKC TSEL1 TSEL0 TOUT VDD VSS sar_timer

* bit latches
xbit7 DP DM S7 VALID RSTL D7 BM7 VDD VSS sar_bitlatch
xbit6 DP DM S6 VALID RSTL D6 BM6 VDD VSS sar_bitlatch
xbit5 DP DM S5 VALID RSTL D5 BM5 VDD VSS sar_bitlatch
xbit4 DP DM S4 VALID RSTL D4 BM4 VDD VSS sar_bitlatch
xbit3 DP DM S3 VALID RSTL D3 BM3 VDD VSS sar_bitlatch
xbit2 DP DM S2 VALID RSTL D2 BM2 VDD VSS sar_bitlatch
xbit1 DP DM S1 VALID RSTL D1 BM1 VDD VSS sar_bitlatch
xbit0 DP DM S0 VALID RSTL D0 BM0 VDD VSS sar_bitlatch

* flag latches
xflag7 TOUT CKC S7 RSTL F7 VDD VSS sar_flaglatch
xflag6 TOUT CKC S6 RSTL F6 VDD VSS sar_flaglatch
xflag5 TOUT CKC S5 RSTL F5 VDD VSS sar_flaglatch
xflag4 TOUT CKC S4 RSTL F4 VDD VSS sar_flaglatch
xflag3 TOUT CKC S3 RSTL F3 VDD VSS sar_flaglatch
xflag2 TOUT CKC S2 RSTL F2 VDD VSS sar_flaglatch
xflag1 TOUT CKC S1 RSTL F1 VDD VSS sar_flaglatch

* estimated wire loads
cwire_ckc CKC VSS 20f
cwire_valid VALID VSS 15f
cwire_dp DP VSS 10f
cwire_dm DM VSS 10f
cwire_rstl RSTL VSS 20f
cwire_tout TOUT VSS 10f
cwire_clk CLK VSS 15f
cwire_bp7 D7 VSS 8f
cwire_bm7 BM7 VSS 8f
cwire_bp6 D6 VSS 8f
cwire_bm6 BM6 VSS 8f
cwire_bp5 D5 VSS 8f
cwire_bm5 BM5 VSS 8f
cwire_bp4 D4 VSS 8f
cwire_bm4 BM4 VSS 8f
cwire_bp3 D3 VSS 8f
cwire_bm3 BM3 VSS 8f
cwire_bp2 D2 VSS 8f
cwire_bm2 BM2 VSS 8f
cwire_bp1 D1 VSS 8f
cwire_bm1 BM1 VSS 8f
cwire_bp0 D0 VSS 4f
cwire_f7 F7 VSS 4f
cwire_f6 F6 VSS 4f
cwire_f5 F5 VSS 4f
cwire_f4 F4 VSS 4f
cwire_f3 F3 VSS 4f
cwire_f2 F2 VSS 4f
cwire_f1 F1 VSS 4f
cwire_bm0 BM0 VSS 4f
cwire_done DONE VSS 4f

* state lines to the latches
cwire_s7 S7 VSS 10f
cwire_s6 S6 VSS 10f
cwire_s5 S5 VSS 10f
cwire_s4 S4 VSS 10f
cwire_s3 S3 VSS 10f
cwire_s2 S2 VSS 10f
cwire_s1 S1 VSS 10f
cwire_s0 S0 VSS 10f

* back end register inputs
* 2 fF is the D pin of sky130_fd_sc_hd__dfrtp_1 in the kit's typical Liberty (1.98 fF).
cbackend_d7 D7 VSS 2f
cbackend_d6 D6 VSS 2f
cbackend_d5 D5 VSS 2f
cbackend_d4 D4 VSS 2f
cbackend_d3 D3 VSS 2f
cbackend_d2 D2 VSS 2f
cbackend_d1 D1 VSS 2f
cbackend_d0 D0 VSS 2f
cbackend_f7 F7 VSS 2f
cbackend_f6 F6 VSS 2f
cbackend_f5 F5 VSS 2f
cbackend_f4 F4 VSS 2f
cbackend_f3 F3 VSS 2f
cbackend_f2 F2 VSS 2f
cbackend_f1 F1 VSS 2f

.ends sar8_core

* Converter: core and back end
.subckt sar8 VINP VINN VREFP VREFM VREFN CLK TSEL1 TSEL0 RST_N
+ DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 OVR VDD VSS
xcore VINP VINN VREFP VREFM VREFN CLK TSEL1 TSEL0
+ D7 D6 D5 D4 D3 D2 D1 D0 F7 F6 F5 F4 F3 F2 F1 VDD VSS sar8_core

* back end, SystemVerilog through d_cosim
* The deck defines the model sar8_backend, since only the deck knows where the compiled logic lies.
abackin [CLK RST_N D7 D6 D5 D4 D3 D2 D1 D0 F7 F6 F5 F4 F3 F2 F1]
+ [lclk lrstn ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lf7 lf6 lf5 lf4 lf3 lf2 lf1] sar8_logic_in
abackend [lclk lrstn ld7 ld6 ld5 ld4 ld3 ld2 ld1 ld0 lf7 lf6 lf5 lf4 lf3 lf2 lf1]
+ [lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 lovr] null sar8_backend
abackout [lo7 lo6 lo5 lo4 lo3 lo2 lo1 lo0 lovr]
+ [DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0 OVR] sar8_logic_out
.model sar8_logic_in adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=1p fall_delay=1p)
.model sar8_logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={0.5*vdd} input_load=1f t_rise=100p t_fall=100p)

.ends sar8
