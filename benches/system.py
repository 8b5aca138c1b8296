import os
import subprocess
import sys

import numpy as np

from bukaf import bench, measure

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
SCLK_PERIOD = 1e-6  # the port's fastest clock, 1 MHz
EDGE = 20e-9
RAMP = 10e-6
RESET = 12e-6  # held low while vdd ramps
SETTLE = 15e-6
TONES = (200e3, 2e6)
AMPLITUDE = 0.010  # each side, for each tone
WINDOW_PERIODS = 4  # of the lower tone
GRID_STEP = 2e-9
GRID_SPAN = 100e-9


def trim_code(corner):
    """The production trim on the analog core, in a process of its own (one ngspice a process)."""
    directory = corner.directory / "trim"
    directory.mkdir(exist_ok=True)
    child = subprocess.run([sys.executable, "-m", "benches.system", "--trim"],
                           env=dict(os.environ, SIGNOFF_DIR=str(directory)),
                           capture_output=True, text=True, cwd=bench.ROOT)
    sys.stdout.write(child.stdout)
    if child.returncode != 0:
        raise RuntimeError("trim run failed: " + child.stderr.strip()[-500:])
    for line in child.stdout.splitlines():
        if line.startswith("trim_code = "):
            return int(float(line.split("=")[1]))
    raise RuntimeError("trim run printed no code")


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {value}" for time, value in points) + ")"


def register_sources(words, vdd):
    """rst_n, sclk, sdi and sle waveforms that shift each 6-bit word in, MSB first, and load it.

    Returns the waveforms, the time of each load, and the times just before each rising sclk."""
    rst = [(0, 0), (RESET, 0), (RESET + EDGE, vdd)]
    clock = [(0, 0)]
    data = [(0, 0)]
    latch = [(0, 0)]
    loads = []
    samples = []
    start = RESET + SCLK_PERIOD / 2
    for word in words:
        for index in range(6):
            bit = (word >> (5 - index)) & 1
            edge = start + index * SCLK_PERIOD
            data += [(edge - SCLK_PERIOD / 2 + EDGE, data[-1][1]),
                     (edge - SCLK_PERIOD / 2 + 2 * EDGE, bit * vdd)]
            clock += [(edge, 0), (edge + EDGE, vdd), (edge + SCLK_PERIOD / 2, vdd),
                      (edge + SCLK_PERIOD / 2 + EDGE, 0)]
            samples.append(edge - EDGE)
        load = start + 6 * SCLK_PERIOD
        latch += [(load, 0), (load + EDGE, vdd), (load + SCLK_PERIOD / 2, vdd),
                  (load + SCLK_PERIOD / 2 + EDGE, 0)]
        loads.append(load + EDGE)
        start = load + SCLK_PERIOD
    return {"rst_n": rst, "sclk": clock, "sdi": data, "sle": latch}, loads, samples


def edge_grid(sources):
    """Breakpoints every GRID_STEP for GRID_SPAN after the start of every register input edge."""
    starts = {first[0] for points in sources.values()
              for first, second in zip(points, points[1:]) if first[1] != second[1]}
    count = round(GRID_SPAN / GRID_STEP)
    return sorted({round(start + index * GRID_STEP, 12) for start in starts for index in range(count + 1)})


def level_at(time, wave, moment):
    return float(np.interp(moment, time, wave))


def run(corner):
    code = trim_code(corner)
    # A first word of the other code, so that the load is seen to move every bit, then the
    # trimmed code; test_en, the MSB, is 0 for mission mode in both.
    words = (31 - code, code)
    sources, loads, samples = register_sources(words, corner.vdd)
    lines = bench.deck(corner, "system", levels=bench.block_files(corner, ("bukaf",)), top=None, pins=False,
                       supply_ramp=(RAMP, corner.vdd),
                       extra=[f".include {os.path.expandvars(STDCELLS)}",
                              f".include {bench.ROOT / 'circuits' / 'trim_reg.spice'}"])
    lines.pop()  # .end
    lines += [f"v_{pin} {pin}_drv 0 {pwl(points)}\nr_{pin} {pin}_drv {pin} {bench.PIN_RESISTANCE}"
              for pin, points in sources.items()]
    # The grid source only adds breakpoints, 2 ns apart for 100 ns after every register input
    # edge, and the step limit holds elsewhere, so no step crosses a clock edge (without the
    # grid the run stopped at the first sclk edge). chgtol stays at its default: 1e-18 took
    # 20070 time points against 12970 at 10 ns and read the same gains within 1.1e-4 dB and
    # the same register words at every corner.
    lines += ["vgrid grid 0 pwl(" + " ".join(f"{moment:.12g} 0" for moment in edge_grid(sources)) + ")",
              "rgrid grid 0 1k"]
    lines += ["csdo sdo 0 10f",
              "xdut inp inm outp outm iref rst_n sclk sdi sle sdo tbi_p tbi_m tbo_p tbo_m",
              "+ vdd vdd_test 0 bukaf", ".end"]
    lines = [line.replace("vinp sp cm dc 0 ac 0.5", f"vinp sp x2p dc 0 sin(0 {AMPLITUDE} {TONES[0]:.6g})\n"
                          f"vinp2 x2p cm dc 0 sin(0 {AMPLITUDE} {TONES[1]:.6g})")
             .replace("vinm sm cm dc 0 ac 0.5 180", f"vinm sm x2m dc 0 sin(0 {-AMPLITUDE} {TONES[0]:.6g})\n"
                      f"vinm2 x2m cm dc 0 sin(0 {-AMPLITUDE} {TONES[1]:.6g})") for line in lines]
    # the transient starts from zero (uic), so no operating point is needed
    session = bench.open_session(corner, lines, guess=False)

    # MISSION MODE at the corner, powered up from zero with the register in reset, then
    # loaded by its serial port; the operating point is not used, since its latches are
    # not defined
    session.alter("vdt", 0)
    session.set_temperature(corner.temp)
    bench.transient_options(session)
    # At fast_hot with the words of code 6, Newton failed to converge at the sclk edge at 24 us
    # under reltol 1e-4 (timestep too small); more iterations (itl4 40) or a lower gmin did not
    # help, and a tighter reltol passes it in about the same time.
    session.command("option reltol=5e-5")
    start = loads[-1] + SETTLE
    stop = start + WINDOW_PERIODS / TONES[0]
    session.command("save v(inp) v(inm) v(outp) v(outm) " +
                    " ".join(f"v(xdut.code{bit})" for bit in range(5)) + " v(xdut.test_en) v(sdo)")
    # Gear integration damps the 2 MHz tone by about the square of the step: at tt its gain
    # read -25.20, -24.63 and -24.49 dB at 20, 10 and 5 ns, and -24.45 dB with 2.5 ns
    # breakpoints over the window, so 5 ns leaves about 0.05 dB of extra loss.
    plot = session.run(f"tran 5n {stop:.9g} 0 5n uic")
    time = np.real(session.vector("time", plot))

    # REGISTER: outputs after each load, and the first word read back on sdo
    outputs = [np.real(session.vector(f"v(xdut.code{bit})", plot)) for bit in range(5)]
    outputs.append(np.real(session.vector("v(xdut.test_en)", plot)))
    sdo = np.real(session.vector("v(sdo)", plot))
    read_back = 0
    for moment in samples[6:12]:
        read_back = (read_back << 1) | (level_at(time, sdo, moment) > corner.vdd / 2)
    bench.report("read_back_word", read_back)
    if read_back != words[0]:
        raise RuntimeError(f"sdo read back {read_back:06b}, not {words[0]:06b}")
    moments = (loads[1] - SCLK_PERIOD, time[-1])
    for word, moment in zip(words, moments):
        levels = [level_at(time, wave, moment) for wave in outputs]
        if any(0.1 * corner.vdd < level < 0.9 * corner.vdd for level in levels):
            raise RuntimeError(f"register outputs {levels} are not at a rail")
        held = sum(1 << bit for bit, level in enumerate(levels) if level > corner.vdd / 2)
        if held != word:
            raise RuntimeError(f"register holds {held:06b}, not {word:06b}")
    bench.report("loaded_code", held)

    # GAINS of the two tones against the pins
    into = np.real(session.evaluate("v(inp)-v(inm)", plot))
    out = np.real(session.evaluate("v(outp)-v(outm)", plot))
    gains = {}
    for frequency in TONES:
        periods = WINDOW_PERIODS * round(frequency / TONES[0])
        gain = (measure.tone_amplitude(time, out, frequency, start, periods) /
                measure.tone_amplitude(time, into, frequency, start, periods))
        gains[frequency] = 20 * np.log10(gain)
        bench.report(f"gain_{frequency / 1e3:.0f}khz_db", gains[frequency])
    bench.report("shape_error_db", measure.shape_error_db(gains))


def trim_only(corner):
    session = bench.open_session(corner, bench.deck(corner, "system trim"))
    bench.trim(session, corner)


if __name__ == "__main__":
    bench.main(trim_only if "--trim" in sys.argv else run)
