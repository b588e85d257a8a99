pelreadout offset of the whole chain before trim
.include cells/pelreadout_core.spice

Vsupply vdd 0 {vdd} $ bench supply
Ibias vdd ibias 10u $ bench bias current
Vref vref_src 0 {vref} $ bench output reference
Rref vref_src vref 10 $ bench source impedance of vref
Vcm inn_src 0 {vcm} $ detector reference
Rcm inn_src inn 10 $ bench source impedance of inn
Rdet inn_src inp 700 $ detector source impedance, no signal

* controls held at the start of the offset search: cal, gain 32, trim 100000, ftrim 10, tuner in reset
Vlow low 0 0 $ logic low
Vhigh high 0 {vdd} $ logic high
Rcal high cal 100 $ control source impedance
Rg8 high g8 100 $ control source impedance
Rg6 low g6 100 $ control source impedance
Rg4 low g4 100 $ control source impedance
Rg2 low g2 100 $ control source impedance
Rt5 high t5 100 $ control source impedance
Rt4 low t4 100 $ control source impedance
Rt3 low t3 100 $ control source impedance
Rt2 low t2 100 $ control source impedance
Rt1 low t1 100 $ control source impedance
Rt0 low t0 100 $ control source impedance
Rf1 high f1 100 $ control source impedance
Rf0 low f0 100 $ control source impedance
Rtrst high trst 100 $ control source impedance
Rtchg low tchg 100 $ control source impedance
Rtclk low tclk 100 $ control source impedance
Roclk low oclk 100 $ control source impedance

xcore vdd 0 inp inn vref ibias out cal g8 g6 g4 g2 t5 t4 t3 t2 t1 t0 f1 f0 trst tchg tclk oclk tune_fast out_high
+ pelreadout_core

* column ADC: closed sampling switch into 2 pF
xadc_n out vdd adc_top 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ ADC sampling switch, as in the channel bench
xadc_p out 0 adc_top vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ ADC sampling switch, as in the channel bench
xadc_c adc_top 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF sampling capacitor

.control
set num_threads=1
save v(xcore.filt_out) v(vref)
op
let offset_mv = 1000 * (v(xcore.filt_out) - v(vref)) / 32
echo "offset_mv = $&offset_mv"
rusage time
.endc
.end
