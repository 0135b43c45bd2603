#!/usr/bin/env python3
"""The loop bench: dll_core on transistors, the tracking filter co-simulated through d_cosim.

Run by signoff as a command bench (one corner and one fclk_mhz a run, in $SIGNOFF_DIR). It starts
the filter from a preset word at least 4 fine codes from lock, runs a fixed number of update periods,
and prints the loop's figures from the last updates:
  locked               1 when |e| <= 1 over the last 16 updates and the word stays within 2 fine codes
  static_error_ps      |mean(t90 - t0) - T/4| over rising edges of clk0 and clk90 in the window
  static_error_fall_ps the same on falling edges
  dj_pp_ps             peak to peak of t90 - t0 (rising) over the window
  power_mw             mean power drawn from the analog supply (vdd and vdd_line) over the window
  seg1_ps … seg4_ps    the four segment delays in lock (rising edges, node to node)
The window is the last WINDOW_UPDATES update periods. Options (for design runs, never for a signed
row): --behav CELL,... puts the named blocks' behavioural models (benches/behav/) in place of the
transistors, and the run then says so in every figure's name (behav_...); --ic 1 (or 0) starts
every retiming flop at 1 (or 0) [O1]; --updates N simulates N update periods.
"""

import argparse
import os
import pathlib
import re
import subprocess
import sys
import tomllib

import numpy as np

HERE = pathlib.Path(__file__).resolve().parent
ROOT = HERE.parents[1]
sys.path.insert(0, str(HERE))
import measure  # noqa: E402

UPDATES = 24          # update periods simulated (each 8 clock cycles): start, settling, 16 to judge lock
WINDOW_UPDATES = 8    # measurement window at the end, in update periods
LOCK_UPDATES = 16     # lock is judged over the last 16 readings
STEPS_PER_CYCLE = 100  # trap; 100 points a cycle at most (see doc)
BEHAV_CELLS = ("rx", "drv", "tap", "taper", "segment", "tdc", "div8")


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def preset_for(corner, fclk):
    table = tomllib.loads((HERE / "presets.toml").read_text())
    try:
        entry = table[corner][str(int(fclk))]
    except KeyError:
        fail(f"benches/loop/presets.toml has no preset for corner {corner} at {fclk} MHz")
    return entry


def compile_logic(folder, preset):
    vvp = folder / "track_cosim.vvp"
    params = [f"-Ptrack_cosim.{name}={preset[key]}" for name, key in
              (("PRESET_C", "c"), ("PRESET_F", "f"), ("PRESET_KF", "kf_code"), ("PRESET_NCS", "ncs"), ("GAIN_SH", "gain_sh"))]
    argv = ["iverilog", "-g2012", "-Wno-timescale", "-s", "track_cosim", "-o", str(vvp), *params, str(ROOT / "rtl/picoskew_track.sv"), str(HERE / "track_cosim.v")]
    done = subprocess.run(argv, capture_output=True, text=True)
    if done.returncode != 0 or not vvp.exists():
        fail(f"iverilog failed: {done.stdout}{done.stderr}")
    return vvp


def behavioural_core(folder, cells):
    """A copy of dll_core (and the levels it includes) with the named cells' behavioural models."""
    text = ""
    for name in ("segment.sp", "tdc.sp", "dll_core.sp"):
        body = (ROOT / "cells" / name).read_text()
        text += "\n".join(line for line in body.splitlines() if not line.lower().startswith(".include")) + "\n"
    for cell in cells:
        if cell not in BEHAV_CELLS:
            fail(f"no behavioural model is kept for {cell}")
        model = ROOT / "benches" / "behav" / f"{cell}_behav.sp"
        if not model.exists():
            fail(f"{model} is missing")
        text = re.sub(rf"(?m)^(x\S+ .*) {cell}\s*$", rf"\1 {cell}_behav", text)
        text = f".include {model}\n" + text
    path = folder / "dll_core_behav.sp"
    path.write_text(text)
    return path


def deck(folder, fclk, vdd, preset, vvp, core, ic_level, updates):
    period = 1e-6 / fclk
    stop = updates * 8 * period
    step = period / STEPS_PER_CYCLE
    w = " ".join(f"w{k}" for k in range(20))
    tdc = " ".join(f"tdc{k}" for k in range(8))
    lines = [
        "* picoskew loop bench: dll_core on transistors, the tracking filter through d_cosim",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include {core}",
        f".param vdd={vdd} tper={period}",
        # supplies: the analog rail through 1 ohm and 200 pF; the logic's rail and the sampler loads apart
        "vsup vdds 0 pwl(0 0 1n {vdd})",
        "rsup vdds vdd 1",
        "csup vdd 0 200p",
        "vlogic vddd 0 pwl(0 0 1n {vdd})",
        "vload vddl 0 pwl(0 0 1n {vdd})",
        # the forwarded clock: 80 ps edges through 50 ohm into 250 fF of pad and ESD capacitance
        "vck cks 0 pulse(0 {vdd} 2n 80p 80p {tper/2-80p} {tper})",
        "rck cks ck_in 50",
        "cpad ck_in 0 250f",
        f"xdut ck_in clk0 clk90 ck_upd {tdc} {w} vdd vdd 0 dll_core",
        # clk0 and clk90 loads: 16 sampler clock pins and 500 um of wire = two kit flops + 150 fF
        "xl0a l0a l0an clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xl0b l0b l0bn clk0 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xc0 clk0 0 cap_cmim w=10u l=10u",
        "xl9a l9a l9an clk90 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xl9b l9b l9bn clk90 vddl vddl vddl 0 sg13g2_dfrbp_1",
        "xc9 clk90 0 cap_cmim w=10u l=10u",
        # the logic's reset, released before the first update
        "vrst rsta 0 pwl(0 0 1n 0 1.1n {vdd})",
    ]
    lines += cosim_lines(vvp)
    lines += [f"xwb{k} w{k} wd{k} vddd 0 sg13g2_buf_1" for k in range(20)]
    if ic_level is not None:
        lines.append(ic_registers(ic_level))
    names = ["ck_upd", "clk0", "clk90", *(f"tdc{k}" for k in range(8)), *(f"w{k}" for k in range(20)),
             *(f"xdut.n{k}" for k in range(5))]
    save = " ".join(f"v({n})" for n in names)
    lines += [
        # reltol 2e-3 with xtrtol 7 (below): a 20 ns stretch of the tt loop in 2.5 instead of 7.7 minutes
        # (doc/failures.md 16); their effect on edge times has not been measured against a tighter run
        ".option method=trap klu reltol=2e-3 chgtol=1e-15 abstol=1e-10",
        f".tran {step:.4g} {stop:.6g} uic",
        ".control",
        "set num_threads=1",
        "run",
        "let isup = -i(vsup)",
        f"wrdata {folder / 'loop.txt'} {save} v(vdds) isup",
        ".endc",
        ".end",
    ]
    names += ["vdds", "isup"]
    path = folder / "loop.sp"
    path.write_text("\n".join(lines) + "\n")
    return path, names, period


def write_spiceinit(folder):
    """The kit's compiled device models, loaded as its own .spiceinit does, one thread a run."""
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    # xtrtol: ngspice otherwise cuts trtol to 1 for the XSPICE bridges; with reltol 2e-3 (deck options)
    # it made the run three times faster; its share alone was not measured
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set xtrtol=7"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def cosim_lines(vvp):
    """The filter through d_cosim: one input vector {rst_n, ck_upd, tdc[7:0]}, one output vector
    {e[3:0], word[19:0]}, each listed MSB first (ngspice's Icarus shim). Bridge and d_cosim delays are
    set explicitly (their defaults are 1 ns)."""
    tdc = " ".join(f"tdc{k}" for k in range(7, -1, -1))
    dtdc = " ".join(f"dt{k}" for k in range(7, -1, -1))
    dw = " ".join(f"dw{k}" for k in range(19, -1, -1))
    wd = " ".join(f"wd{k}" for k in range(19, -1, -1))
    return [
        f"aadc [rsta ck_upd {tdc}] [drst dck {dtdc}] adc1",
        ".model adc1 adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)",
        f"alogic [drst dck {dtdc}] [de3 de2 de1 de0 {dw}] logic1",
        f'.model logic1 d_cosim(simulation="ivlng" sim_args=["{vvp}"] delay=10p)',
        f"adac [{dw}] [{wd}] dac1",
        ".model dac1 dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=50p t_fall=50p)",
    ]


def ic_registers(level):
    """.ic lines that start every retiming flop of the four segments at one level [O1].

    The flop (cells/rflop.sch) holds its state on m1 (master) and s1 (slave): q = m1 = not m2 = not s1.
    """
    q_ports = ("qa", "qb", "qc", "qd")
    hi, lo = ("{vdd}", "0") if level else ("0", "{vdd}")
    lines = []
    for k in range(4):
        for b in range(20):
            flop = f"xdut.xseg{k + 1}.xf.xr{b}"
            lines.append(f".ic v({flop}.m1)={hi} v({flop}.m2)={lo} v({flop}.s1)={lo} v(xdut.{q_ports[k]}{b})={hi}")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--behav", default="", help="comma-separated cells run on their behavioural models")
    parser.add_argument("--ic", type=int, choices=(0, 1), help="start every retiming flop at this level [O1]")
    parser.add_argument("--updates", type=int, default=UPDATES, help="update periods to simulate (design runs)")
    args = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ""))
    if not folder.is_dir():
        fail("SIGNOFF_DIR is not set: the loop bench runs under signoff")
    corner = os.environ["SIGNOFF_CORNER"]
    fclk = float(os.environ["SIGNOFF_FCLK_MHZ"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    preset = preset_for(corner, fclk)
    behav = [c for c in args.behav.split(",") if c]
    core = behavioural_core(folder, behav) if behav else ROOT / "cells" / "dll_core.sp"
    vvp = compile_logic(folder, preset)
    path, names, period = deck(folder, fclk, vdd, preset, vvp, core, args.ic, args.updates)
    write_spiceinit(folder)
    log = folder / "ngspice.log"
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, stdout=stream, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^\s*error", text):
        fail(f"ngspice failed (exit {done.returncode}); see {folder / 'ngspice.log'}")
    figures = measure_run(folder / "loop.txt", names, period, vdd, preset)
    prefix = "behav_" if behav else ""
    if behav:
        print(f"# behavioural blocks: {', '.join(behav)}; these figures sign nothing")
    for name, value in figures.items():
        print(f"{prefix}{name} = {value:.6g}")


def measure_run(path, names, period, vdd, preset):
    cols = measure.read_wrdata(path, names)
    half = vdd / 2
    t_upd = measure.crossings(*cols["ck_upd"], half, True)
    if t_upd.size < LOCK_UPDATES + 4:
        raise measure.MeasureError(f"only {t_upd.size} update edges were simulated")
    # the TDC register and the word are still around each ck_upd edge: sample them 50 ps before it
    e, words = measure.update_readings(t_upd, [cols[f"tdc{k}"] for k in range(8)], [cols[f"w{k}"] for k in range(20)], half, 50e-12)
    joints = [measure.joint_code(w, preset["ncs"]) for w in words]
    start = measure.joint_code(preset_word(preset), preset["ncs"])
    window = (t_upd[-WINDOW_UPDATES - 1], t_upd[-1])
    r0 = measure.crossings(*cols["clk0"], half, True)
    r9 = measure.crossings(*cols["clk90"], half, True)
    f0 = measure.crossings(*cols["clk0"], half, False)
    f9 = measure.crossings(*cols["clk90"], half, False)
    rise = measure.phase_figures(r0, r9, period, window)
    fall = measure.phase_figures(f0, f9, period, window)
    figures = {
        "locked": measure.lock_state(e, joints, LOCK_UPDATES),
        "static_error_ps": rise["error"] * 1e12,
        "static_error_fall_ps": fall["error"] * 1e12,
        "dj_pp_ps": rise["pp"] * 1e12,
        "power_mw": measure.mean_power(cols["isup"][0], cols["vdds"][1], cols["isup"][1], window) * 1e3,
    }
    nodes = [measure.crossings(*cols[f"xdut.n{k}"], half, True) for k in range(5)]
    for k in range(1, 5):
        d = measure.pair_delays(nodes[k - 1], nodes[k][(nodes[k] >= window[0]) & (nodes[k] <= window[1])], period)
        if d.size < 8:
            raise measure.MeasureError(f"segment {k}: only {d.size} edges in the window")
        figures[f"seg{k}_ps"] = float(d.mean()) * 1e12
    figures["line_ps"] = sum(figures[f"seg{k}_ps"] for k in range(1, 5))
    figures["start_offset_codes"] = float(abs(start - joints[-1]))
    figures["final_j"] = float(joints[-1])
    figures["e_last"] = float(e[-1])
    for name, value in figures.items():
        measure.finite(name, value)
    for k, (reading, joint) in enumerate(zip(e, joints)):
        print(f"# update {k:2d} at {t_upd[k] * 1e9:8.2f} ns: e = {int(reading):+d}, J = {joint} (C {words[k] & 7}, F {joint - (words[k] & 7) * preset['ncs']})")
    if figures["start_offset_codes"] < 4:
        raise measure.MeasureError(f"the preset was only {figures['start_offset_codes']:.0f} fine codes from lock; 4 are needed")
    return figures


def preset_word(preset):
    f = preset["f"]
    therm = (1 << (f >> 2)) - 1
    return preset["c"] | ((f & 1) << 3) | (((f >> 1) & 1) << 4) | (therm << 5)


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        fail(str(error))
