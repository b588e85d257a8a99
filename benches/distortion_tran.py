"""THD at gain 8 from a transistor transient with a 100 kHz sine, to check the model's figure."""

import numpy as np

import core_decks
import distortion
import spice

# an earlier filter whose unselected C2 plate floated took about 1 ms to settle, so the record is
# long and keeps the plates' lowest level to show any drift left
PERIODS = 100
KEPT_PERIODS = 4
SAMPLES_PER_PERIOD = 1024
MAX_STEP = 20e-9


def tran_deck(env, ftrim, amplitude):
    period = 1 / distortion.FREQUENCY
    return (core_decks.held_deck(env, "pelreadout sine at gain 8",
                                 f"Vdiff inp_src inn_src SIN(0 {amplitude} {distortion.FREQUENCY})\nRdet inp_src inp 700\n",
                                 core_decks.held_controls(distortion.GAIN, ftrim))
            + ".control\nset num_threads=1\nset wr_vecnames=false\n"
            + "save v(out) v(xcore.xfilter.c2l) v(xcore.xfilter.c2m)\n"
            + f"tran {MAX_STEP:g} {PERIODS * period:g} 0 {MAX_STEP:g}\n"
            + "wrdata sine.txt v(out) v(xcore.xfilter.c2l) v(xcore.xfilter.c2m)\n"
            + "rusage time\n.endc\n.end\n")


def spectrum(time, signal, kept_periods=KEPT_PERIODS):
    """Peak amplitude at each multiple of the fundamental over the last whole periods, from
    the signal interpolated onto an even grid."""
    period = 1 / distortion.FREQUENCY
    start = time[-1] - kept_periods * period
    if start < 0 or time[0] > start:
        raise spice.BenchError("the transient is shorter than the periods to be kept")
    grid = start + period * np.arange(kept_periods * SAMPLES_PER_PERIOD) / SAMPLES_PER_PERIOD
    amplitudes = np.abs(np.fft.rfft(np.interp(grid, time, signal))) * 2 / grid.size
    return amplitudes[kept_periods::kept_periods], amplitudes


def figures(time, output, plates):
    harmonics, amplitudes = spectrum(time, output)
    relative = harmonics[1:distortion.HARMONICS] / harmonics[0]
    bins = np.arange(amplitudes.size)
    between = (bins % KEPT_PERIODS != 0) & (bins < KEPT_PERIODS * SAMPLES_PER_PERIOD // 4)
    return {"tran_thd_dbc": 10 * np.log10(np.sum(relative ** 2)),
            "tran_hd2_dbc": 20 * np.log10(relative[0]), "tran_hd3_dbc": 20 * np.log10(relative[1]),
            "tran_hd5_dbc": 20 * np.log10(relative[3]),
            "tran_output_vpp": 2 * harmonics[0],
            "tran_floor_dbc": 20 * np.log10(np.max(amplitudes[between]) / harmonics[0]),
            "tran_c2_plate_low_v": float(np.min(plates[time >= time[-1] - KEPT_PERIODS / distortion.FREQUENCY]))}


def body():
    env = spice.environment()
    ftrim = core_decks.tuned_code(env)
    amplitude = distortion.OUTPUT_PEAK / distortion.GAIN
    log = spice.run(tran_deck(env, ftrim, amplitude), env["folder"], "sine")
    data = spice.load_numbers(env["folder"] / "sine.txt", 6)
    if not np.all(np.isfinite(data)) or np.any(np.diff(data[:, 0]) <= 0):
        raise spice.BenchError("the transient's record is not a clean time series")
    values = {"ftrim_code": ftrim, "tran_input_mvpp": 2e3 * amplitude,
              **figures(data[:, 0], data[:, 1], data[:, [3, 5]])}
    cpu = [line for line in log.splitlines() if "Total analysis time" in line]
    if cpu:
        values["tran_cpu_s"] = float(cpu[-1].split("=")[-1])
    spice.report(values)


if __name__ == "__main__":
    spice.main(body)
