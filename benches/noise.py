"""Output noise at gain 16, 1 kHz to 10 MHz, with the filter code that the controller finds."""

import measure
import spice
import tuning


def noise_deck(env, ftrim):
    return (tuning.preamble(env, "pelreadout output noise at gain 16")
            + tuning.BENCH_SOURCES
            + "Vdet inp_src 0 dc {vcm} ac 1\nRdet inp_src inp 700\n"
            + tuning.control_sources(tuning.held_controls(16, ftrim))
            + tuning.CORE + "\n" + tuning.ADC_LOAD
            + ".control\nset num_threads=1\nset wr_vecnames=false\n"
            + "noise v(out) Vdet dec 40 1k 10Meg\n"
            + "setplot noise1\nwrdata noise_density.txt onoise_spectrum\n"
            + ".endc\n.end\n")


def body():
    env = spice.environment()
    ftrim = tuning.tuned_code(env)
    spice.run(noise_deck(env, ftrim), env["folder"], "noise")
    frequency, (density,) = spice.read_table(env["folder"] / "noise_density.txt", 1)
    rms = measure.integrated_rms(frequency, density, 1e3, 10e6)
    spice.report({"ftrim_code": ftrim, "out_noise_uv": rms * 1e6})


if __name__ == "__main__":
    spice.main(body)
