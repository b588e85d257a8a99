.subckt pelreadout_core vdd vss inp inn vref ibias out
+ cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf tune_fast out_high cclk

* bias
xbias vdd vss ibias ib_pre ib_dac ib_post ib_filt ib_drv ib_dacb ib_clk pelreadout_bias

* control buffers, both polarities for every switch
xbcal cal vss vss vdd vdd cal_d sky130_fd_sc_hd__buf_2
xical cal vss vss vdd vdd cal_db sky130_fd_sc_hd__inv_2
xbg8 g8 vss vss vdd vdd s8 sky130_fd_sc_hd__buf_2
xig8 g8 vss vss vdd vdd s8_b sky130_fd_sc_hd__inv_2
xbg6 g6 vss vss vdd vdd s6 sky130_fd_sc_hd__buf_2
xig6 g6 vss vss vdd vdd s6_b sky130_fd_sc_hd__inv_2
xbg4 g4 vss vss vdd vdd s4 sky130_fd_sc_hd__buf_2
xig4 g4 vss vss vdd vdd s4_b sky130_fd_sc_hd__inv_2
xbg2 g2 vss vss vdd vdd s2 sky130_fd_sc_hd__buf_2
xig2 g2 vss vss vdd vdd s2_b sky130_fd_sc_hd__inv_2
xbt5 t5 vss vss vdd vdd d5 sky130_fd_sc_hd__buf_2
xit5 t5 vss vss vdd vdd d5_b sky130_fd_sc_hd__inv_2
xbt4 t4 vss vss vdd vdd d4 sky130_fd_sc_hd__buf_2
xit4 t4 vss vss vdd vdd d4_b sky130_fd_sc_hd__inv_2
xbt3 t3 vss vss vdd vdd d3 sky130_fd_sc_hd__buf_2
xit3 t3 vss vss vdd vdd d3_b sky130_fd_sc_hd__inv_2
xbt2 t2 vss vss vdd vdd d2 sky130_fd_sc_hd__buf_2
xit2 t2 vss vss vdd vdd d2_b sky130_fd_sc_hd__inv_2
xbt1 t1 vss vss vdd vdd d1 sky130_fd_sc_hd__buf_2
xit1 t1 vss vss vdd vdd d1_b sky130_fd_sc_hd__inv_2
xbt0 t0 vss vss vdd vdd d0 sky130_fd_sc_hd__buf_2
xit0 t0 vss vss vdd vdd d0_b sky130_fd_sc_hd__inv_2
xbf1 f1 vss vss vdd vdd fc1 sky130_fd_sc_hd__buf_2
xif1 f1 vss vss vdd vdd fc1_b sky130_fd_sc_hd__inv_2
xbf0 f0 vss vss vdd vdd fc0 sky130_fd_sc_hd__buf_2
xif0 f0 vss vss vdd vdd fc0_b sky130_fd_sc_hd__inv_2
xbrst trst vss vss vdd vdd rst sky130_fd_sc_hd__buf_2
xirst trst vss vss vdd vdd rst_b sky130_fd_sc_hd__inv_2
xbchg tchg vss vss vdd vdd chg sky130_fd_sc_hd__buf_2
xichg tchg vss vss vdd vdd chg_b sky130_fd_sc_hd__inv_2
xbtclk tclk vss vss vdd vdd tune_clk sky130_fd_sc_hd__buf_2
xboclk oclk vss vss vdd vdd offset_clk sky130_fd_sc_hd__buf_2

* chopped mode's control buffers
xbcen cen vss vss vdd vdd osc_en sky130_fd_sc_hd__buf_2
xbcrun crun vss vss vdd vdd chop_run sky130_fd_sc_hd__buf_2
xbc3 c3 vss vss vdd vdd k3 sky130_fd_sc_hd__buf_2
xbc2 c2 vss vss vdd vdd k2 sky130_fd_sc_hd__buf_2
xbc1 c1 vss vss vdd vdd k1 sky130_fd_sc_hd__buf_2
xbc0 c0 vss vss vdd vdd k0 sky130_fd_sc_hd__buf_2
xbe4 e4 vss vss vdd vdd b4 sky130_fd_sc_hd__buf_2
xie4 e4 vss vss vdd vdd b4_b sky130_fd_sc_hd__inv_2
xbe3 e3 vss vss vdd vdd b3 sky130_fd_sc_hd__buf_2
xie3 e3 vss vss vdd vdd b3_b sky130_fd_sc_hd__inv_2
xbe2 e2 vss vss vdd vdd b2 sky130_fd_sc_hd__buf_2
xie2 e2 vss vss vdd vdd b2_b sky130_fd_sc_hd__inv_2
xbe1 e1 vss vss vdd vdd b1 sky130_fd_sc_hd__buf_2
xie1 e1 vss vss vdd vdd b1_b sky130_fd_sc_hd__inv_2
xbe0 e0 vss vss vdd vdd b0 sky130_fd_sc_hd__buf_2
xie0 e0 vss vss vdd vdd b0_b sky130_fd_sc_hd__inv_2
xbsrch bsrch vss vss vdd vdd srch sky130_fd_sc_hd__buf_2
xisrch bsrch vss vss vdd vdd srch_b sky130_fd_sc_hd__inv_2
xblpf lpf vss vss vdd vdd lp sky130_fd_sc_hd__buf_2
xilpf lpf vss vss vdd vdd lp_b sky130_fd_sc_hd__inv_2

* signal chain
xsw vdd vss inp inn cal_d cal_db inp_int inn_int pelreadout_inswitch
xchin vdd vss inp_int inn_int gate_p gate_n ph1 ph1_b ph2 ph2_b pelreadout_chopin
xpre vdd vss gate_p gate_n vref pre_out ib_pre sum_p sum_n pre_out cas_p cas_n ph1 ph1_b ph2 ph2_b pelreadout_preamp
xdac vdd vss ib_dac d5 d4 d3 d2 d1 d0 d5_b d4_b d3_b d2_b d1_b d0_b cal_d cal_db sum_p sum_n pelreadout_trimdac
xdacb vdd vss ib_dacb b4 b3 b2 b1 b0 b4_b b3_b b2_b b1_b b0_b srch srch_b cas_p cas_n pelreadout_trimdac_b
xpost vdd vss pre_out fb post_out ib_post pelreadout_opamp
xladder vdd vss post_out vref fb s2 s4 s6 s8 s2_b s4_b s6_b s8_b pelreadout_ladder
xfilter vdd vss post_out filt_plus filt_out fc1 fc0 fc1_b fc0_b pelreadout_skfilter
xfamp vdd vss filt_plus filt_out filt_out ib_filt pelreadout_opamp
xdrv vdd vss filt_out out out ib_drv pelreadout_opamp

* calibration sensing
xtune vdd vss vref rst rst_b chg chg_b fc1 fc0 fc1_b fc0_b ramp half pelreadout_rctune
xtlatch vdd vss tune_clk ramp half tune_q tune_q_b pelreadout_latch
xlpf vdd vss filt_out vref lp lp_b latch_p latch_n pelreadout_latchlpf
xolatch vdd vss offset_clk latch_p latch_n out_q out_q_b pelreadout_latch
xbtq tune_q vss vss vdd vdd tune_fast sky130_fd_sc_hd__buf_2
xboq out_q vss vss vdd vdd out_high sky130_fd_sc_hd__buf_2

* chopping clock, its count output buffered to the controller
xclk vdd vss ib_clk osc_en chop_run k3 k2 k1 k0 ph1 ph1_b ph2 ph2_b ring pelreadout_chopclk
xbcclk ring vss vss vdd vdd cclk sky130_fd_sc_hd__buf_2
.ends pelreadout_core
