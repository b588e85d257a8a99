pelreadout offset of the whole chain before trim
.include cells/pelreadout_core.spice

Vsupply vdd 0 {vdd}
Ibias vdd ibias 10u
Vref vref_src 0 {vref}
Rref vref_src vref 10
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10
Rdet inn_src inp 700

* controls held at the start of the offset search: cal, gain 32, trim 100000, ftrim 10, tuner in reset
Vlow low 0 0
Vhigh high 0 {vdd}
Rcal high cal 100
Rg8 high g8 100
Rg6 low g6 100
Rg4 low g4 100
Rg2 low g2 100
Rt5 high t5 100
Rt4 low t4 100
Rt3 low t3 100
Rt2 low t2 100
Rt1 low t1 100
Rt0 low t0 100
Rf1 high f1 100
Rf0 low f0 100
Rtrst high trst 100
Rtchg low tchg 100
Rtclk low tclk 100
Roclk low oclk 100

* chopped mode's controls at their plain-mode levels
Rcen low cen 100
Rcrun low crun 100
Rc3 high c3 100
Rc2 low c2 100
Rc1 low c1 100
Rc0 low c0 100
Re4 high e4 100
Re3 low e3 100
Re2 low e2 100
Re1 low e1 100
Re0 low e0 100
Rbsrch low bsrch 100
Rlpf low lpf 100

xcore vdd 0 inp inn vref ibias out cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk
+ cen crun c3 c2 c1 c0 e4 e3 e2 e1 e0 bsrch lpf tune_fast out_high cclk pelreadout_core

* column ADC: closed sampling switch into 2 pF
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* signoff's HSPICE mode solves every operating point from a cold start, where Newton never
* settles the closed loops, so go straight to gmin stepping, which starts from zero regardless
.option noopiter

.control
set num_threads=1
save v(xcore.filt_out) v(vref)
op
let offset_mv = 1000 * (v(xcore.filt_out) - v(vref)) / 32
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
