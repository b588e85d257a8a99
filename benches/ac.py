"""Bandwidth and gain error at each gain, with the filter code that the controller finds."""

import core_decks
import measure
import spice


def ac_deck(env, ftrim):
    runs = []
    for gain in core_decks.GAIN_TAPS:
        levels = core_decks.held_controls(gain, ftrim)
        runs.append(f"{core_decks.alter_controls(levels, env['vdd'])}ac dec 40 1k 100Meg\n"
                    f"wrdata ac_gain{gain}.txt vm(xcore.filt_out) vm(out)\n")
    return (core_decks.held_deck(env, "pelreadout gain and bandwidth",
                                 "Vdet inp_src 0 dc {vcm} ac 1\nRdet inp_src inp 700\n",
                                 core_decks.held_controls(16, ftrim))
            + ".control\nset num_threads=1\nset wr_vecnames=false\n"
            + "".join(runs) + "rusage time\n.endc\n.end\n")


def body():
    env = spice.environment()
    ftrim = core_decks.tuned_code(env)
    spice.run(ac_deck(env, ftrim), env["folder"], "ac")
    values = {"ftrim_code": ftrim}
    for gain in core_decks.GAIN_TAPS:
        frequency, (filtered, output) = spice.read_table(env["folder"] / f"ac_gain{gain}.txt", 2)
        values[f"bw{gain}_mhz"] = measure.bandwidth(frequency, output) / 1e6
        values[f"gain_error{gain}_pct"] = measure.gain_error_pct(frequency, filtered, gain)
    spice.report(values)


if __name__ == "__main__":
    spice.main(body)
