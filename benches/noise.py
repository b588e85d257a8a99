"""Output noise at gain 16, 1 kHz to 10 MHz, with the filter code that the controller finds."""

import core_decks
import measure
import noise_table
import spice


def noise_deck(env, ftrim):
    return (core_decks.held_deck(env, "pelreadout output noise at gain 16",
                                 "Vdet inp_src 0 dc {vcm} ac 1\nRdet inp_src inp 700\n",
                                 core_decks.held_controls(16, ftrim))
            # KLU leaves .noise empty
            + ".option sparse\n"
            + ".control\nset num_threads=1\nset wr_vecnames=false\n"
            + "noise v(out) Vdet dec 40 1k 10Meg 1\n"
            + "setplot noise2\nprint all > noise_summary.txt\n"
            + "setplot noise1\nwrdata noise_density.txt onoise_spectrum\n"
            + "rusage time\n.endc\n.end\n")


def body():
    env = spice.environment()
    ftrim = core_decks.tuned_code(env)
    spice.run(noise_deck(env, ftrim), env["folder"], "noise")
    frequency, (density,) = spice.read_table(env["folder"] / "noise_density.txt", 1)
    rms = measure.integrated_rms(frequency, density, 1e3, 10e6)
    summary = env["folder"] / "noise_summary.txt"
    if not summary.is_file():
        raise spice.BenchError(f"no noise summary {summary}")
    total, devices = noise_table.read_summary(summary.read_text())
    preamp, chain = noise_table.preamp_and_chain(devices)
    spice.report({"ftrim_code": ftrim, "out_noise_uv": rms * 1e6,
                  "preamp_noise_uv": preamp * 1e6, "chain_noise_uv": chain * 1e6})


if __name__ == "__main__":
    spice.main(body)
