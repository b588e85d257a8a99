Design notes
============

Each entry is a failure met while designing, with its cause and the fix that was kept.
Figures are from schematic simulations made while designing, at the corner named: the
block's own bench, or the channel or frame bench where an entry says so. Those runs were
not kept; the results table of the datasheet gives the figures of the design as it stands.

Preamp
------

Input pair transconductance
   pfet_01v8_lvt reaches only 2.2 to 2.9 mS at 180 uA with 400 um2 a device, not the
   4 mS of the budget. R1 + 2/gm1 is therefore near 1.56 kohm, not 1 kohm, which raises
   the input-referred noise of the sinks and the DAC current for each LSB. It is left open
   with the noise row.

Mirror load out of saturation
   At 65 uA the load mirror needed 1.1 V of gate drive, so the cascode left saturation at
   ss_hot, with 8 mV of offset and -3.1% of gain. The loads were widened.

Gain skew from the input pair's length
   At L = 0.5 the input pair's drain conductance near saturation at vcm 0.2 V stretched its
   effective degeneration more than the replica's, for -2.5% of gain at ss_hot. L = 1 and
   summing nodes lowered to 0.35 V give -0.48%.

Sink noise
   Undegenerated sinks at 0.25 V of overdrive had a flicker corner above 1 MHz
   (17.6 nV/rtHz input-referred). Degenerating them by 540 ohm brought the preamp to
   10.9 nV/rtHz, still above the 7.7 of the budget.

Mirror pole
   96/4 mirror devices put the mirror pole near 12 MHz, for 57 degrees of margin and 8% of
   peaking. 48/2 devices give 71 degrees at tt.

Trim DAC
--------

MSB step
   Steering switches of pfet_01v8, with a threshold near 1 V at ss_cold, pushed the bit-5
   units out of saturation, and the code-32 step shrank to 0.39 LSB. The switches are now
   pfet_01v8_lvt, sized with the bit's weight.

Reference source left open
   The reference is wider than the unit array. Its vdd bar in metal2 first began at the
   array's left vdd strip, short of the reference's leftmost source contact, and LVS found
   that contact on a net of its own. The bar now spans every contact of the reference.

Unused gate contacts under the area rule
   The device generator draws a gate contact at both ends of every finger. On the narrow
   switches the unused contacts were under Magic's metal1 minimum area of 0.083 um2, for
   54 violations. Both ends of each switch now carry a metal1 bar at least 0.6 um long.

Op-amp
------

Cascode bias below ground
   pfet_01v8 has a threshold near 1.0 V in this circuit, so the cascode bias came out at
   0.26 V at tt and would go below ground at ss_cold. Every PMOS of the op-amp is
   pfet_01v8_lvt.

Native pair in triode at the top of the range
   At L = 0.5 the native pair's threshold is near -0.12 V at ss_hot, so with 1.2 V on its
   gates its sources rose to 1.235 V and left 0.08 V against a 0.09 V saturation voltage.
   L = 0.9 raises the threshold by about 0.2 V. The first stage is folded (PMOS sources
   above the pair into an NMOS mirror), so the pair's drains sit near vdd.

Gain-bandwidth short of gm/Cc
   The output conductances of the native pair and of the PMOS sources take about 22% of the
   signal current away from the cascodes. The Miller capacitor was reduced to 1.1 pF.

Mirror flicker noise
   The folded mirror gave 240 nV/rtHz a device at 1 kHz, input-referred. L = 1 with 8 kohm
   of degeneration gives 89 nV/rtHz. Capacitors across the degeneration resistors restore
   the driver's phase margin, which had fallen from 63 to 57 degrees.

Open-loop gain
   Short-channel cascodes and load gave 67 dB. L = 1 on those devices gives 84 dB at tt.

Ladder
------

Tap switch noise
   A 1/0.15 tap switch was 7 to 10 kohm at ss_cold, about 13 nV/rtHz at the postamp input.
   The switches are three times wider.

Latch
-----

Hysteresis
   The NAND output stage loaded the two regenerating nodes differently according to the
   last decision, for 1.7 mV of hysteresis. Two inverters now buffer each node.

Kickback onto the filter output
   In the first whole-channel run at tt the offset search ended on code 24 where code 31
   was right, leaving 1.8 mV of offset. The tail fell in well under a nanosecond and
   coupled the input gates down through their gate-source capacitance. vref, with its
   10 ohm source, stayed put, while the filter amplifier's output dropped 46 mV, which
   outweighed a 21 mV input. The tail is now a slow 0.5/2 device, so its edge lasts long
   enough for the follower to hold its output. The search then ends on code 31 with
   0.04 mV of offset. Series resistors with 1 pF at each latch input also fixed the
   offset latch, but loaded the tuner's replica and moved its code, so they were not kept.

Tune latch kickback
   With 1 pF on the vref/2 node against about 4.5 pF on the replica, kickback flipped the
   tt decision for an 8 mV input. The vref/2 node now carries 4.4 pF.

Ringing in simulation
   Trapezoidal integration rang on the latch nodes and gave wrong decisions at a 0.9 V
   common mode at tt and ff_cold. Every simulation uses Gear integration.

Benches
-------

ADC sampling switch wiring
   The first benches wired the sampling switch with gate and source exchanged. It then sank
   165 uA from the driver, which clipped at 1.09 V. The switch is now wired as drain, gate,
   source and body.

Frame sampling during the input edge
   The frame's first samples were read while the detector moved to the next pixel. The
   sampling switch now holds from 3.5 us into each pixel and the sample is read at 3.6 us,
   ahead of the edge at 3.8 us.
