pelreadout preamp alone at gain 4, input-referred noise from its own loop
Vsupply vdd 0 {vdd}

* 10 uA reference through a copy of the bias block's mirror
Iref vdd ibias 10u $ the channel's bias reference
xref ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm0 of the bias block
xmirror ib ibias 0 0 sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ as xm1, the preamp's copy

Vref vref_src 0 {vref}
Rref vref_src vref 10 $ reference source impedance, as in the channel benches
Vdet inp_src 0 dc {vcm} ac 1
Rdet inp_src inp 700 $ detector source impedance
Vcm inn_src 0 {vcm}
Rcm inn_src inn 10 $ common-mode source impedance, as in the channel benches

* choppers straight
Rph1 vdd ph1 100
Rph1_b 0 ph1_b 100
Rph2 0 ph2 100
Rph2_b vdd ph2_b 100

* the output senses itself through the preamp's own divider, into about 1 pF
xpre vdd 0 inp inn vref out ib sum_p sum_n out cas_p cas_n ph1 ph1_b ph2 ph2_b pelreadout_preamp
xload out 0 sky130_fd_pr__cap_mim_m3_1 w=22.3 l=22.3 $ about 1 pF of load

.control
set num_threads=1
noise v(out) Vdet dec 20 1k 1Meg
setplot noise2
let in_noise_uv = inoise_total * 1e6
let out_noise_uv = onoise_total * 1e6
echo "in_noise_uv = $&in_noise_uv"
echo "out_noise_uv = $&out_noise_uv"
.endc
.end
