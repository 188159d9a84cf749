"""Command bench: the model's code-8 width against the transistors' at one corner."""

import math
import os
import resource

import numpy as np

from model import spice, width

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
OSDI = ["mosvar.osdi", "psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"]

CODE = 8
TRIM = 32
DAC_BITS = range(6)
BENCH_CODES = (4, 8, 16)
UPPER_DROP = 0.1
SWEEP_STEP = 0.01
LOW_TIME = 40e-9


def environment():
    try:
        return {
            "dir": os.environ["SIGNOFF_DIR"],
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "corner": os.environ.get("SIGNOFF_CORNER", ""),
        }
    except (KeyError, ValueError) as error:
        raise spice.SimulationError(f"command bench environment: {error}") from None


def write_spiceinit(work_dir):
    models = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi {os.path.join(models, name)}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    with open(os.path.join(work_dir, ".spiceinit"), "w") as init:
        init.write("\n".join(lines) + "\n")


def write_deck(env, name, text):
    path = os.path.join(env["dir"], name)
    with open(path, "w") as deck:
        deck.write(text)
    return path


def level_sources(prefix, count, value, vdd):
    return "\n".join(f"v{prefix}{bit} {prefix}{bit} 0 dc {vdd if (value >> bit) & 1 else 0}"
                     for bit in range(count))


def trim_alters(value, vdd):
    return [f"alter vtrim{bit} dc = {vdd if (value >> bit) & 1 else 0}" for bit in range(6)]


# bit currents against the node level, and bit 0 at each of the given trims
def run_currents(env, trims=(), trim_points=9):
    vdd = env["vdd"]
    low = round(0.3 * vdd, 3)
    sweep = f"dc vnode {low} {vdd + 0.02} {SWEEP_STEP}"
    # The current moves smoothly over the node, so a few levels a trim will do.
    trim_step = math.floor((vdd + 0.02 - low) / (trim_points - 1) * 1e4) / 1e4
    trim_sweep = f"dc vnode {low} {vdd + 0.02} {trim_step}"
    sweeps = []
    for bit in DAC_BITS:
        sweeps += [
            f"alter vcode{bit} dc = {vdd}",
            sweep,
            "let node_current = -i(vnode)",
            f"wrdata bit{bit}.txt node_current",
            f"alter vcode{bit} dc = 0",
        ]
    if trims:
        sweeps.append(f"alter vcode0 dc = {vdd}")
    for trim in trims:
        sweeps += trim_alters(trim, vdd)
        sweeps += [trim_sweep, "let node_current = -i(vnode)", f"wrdata trim{trim}.txt node_current"]
    with open(os.path.join(DECKS, "dc_current.sp")) as template:
        text = spice.fill(template.read(), {
            "HEADER": env["header"],
            "NETLIST": env["netlist"],
            "TRIM_SOURCES": level_sources("trim", 6, TRIM, vdd),
            "CODE_SOURCES": level_sources("code", 10, 0, vdd),
            "SWEEPS": "\n".join(sweeps),
        })
    # Clear old sweeps first, so a sweep that writes nothing can never pass on stale data.
    names = [f"bit{bit}.txt" for bit in DAC_BITS] + [f"trim{trim}.txt" for trim in trims]
    for name in names:
        stale = os.path.join(env["dir"], name)
        if os.path.exists(stale):
            os.remove(stale)
    output = spice.run(write_deck(env, "dc_current.sp", text), env["dir"])
    levels = spice.parse_figures(output, ["vth_v", "vc_lo_v", "vc_hi_v", "vbp_v"])
    bits = {bit: spice.read_sweep(os.path.join(env["dir"], f"bit{bit}.txt")) for bit in DAC_BITS}
    bit0 = {trim: spice.read_sweep(os.path.join(env["dir"], f"trim{trim}.txt"), trim_points)
            for trim in trims}
    return levels, bits, bit0


# node, comparator and set path under bench currents
def run_timing(env, levels, bits):
    vdd = env["vdd"]
    middle = (vdd + levels["vth_v"]) / 2
    bench_current = {bit: float(np.interp(middle, *bits[bit])) for bit in DAC_BITS}

    set_points = [(0.0, 0.0)]
    code_points = {bit: [(0.0, 0.0)] for bit in range(10)}
    edges = []
    time = 60e-9
    for code in BENCH_CODES:
        current = sum(bench_current[bit] for bit in DAC_BITS if (code >> bit) & 1)
        # set held 1.6 times a 1.3 pF ramp, plus the fixed delays
        window = 1.6 * 1.3e-12 * vdd * 2 / 3 / current + 30e-9
        for bit in range(10):
            level = vdd if (code >> bit) & 1 else 0.0
            code_points[bit] += [(time - 20e-9, code_points[bit][-1][1]), (time - 19.9e-9, level)]
        set_points += [(time, 0.0), (time + 0.1e-9, vdd), (time + window, vdd),
                       (time + window + 0.1e-9, 0.0)]
        edges.append((code, current, time))
        time += window + LOW_TIME

    def pwl(points):
        return " ".join(f"{t:.4e} {v:.4g}" for t, v in points)

    code_sources = "\n".join(f"vcode{bit} code{bit} 0 pwl({pwl(points)})"
                             for bit, points in code_points.items())
    bit_currents = "\n".join(f"ibit{bit} s{bit} 0 dc {bench_current[bit]:.6e}" for bit in DAC_BITS)

    measures = []
    names = ["supply_v"]
    for index, (code, current, edge) in enumerate(edges):
        after = f"td={edge - 5e-9:.4e}"
        rows = [
            (f"set{index}", f"when v(set)=$&half rise=1 {after}"),
            (f"rise{index}", f"when v(pulse)=$&half rise=1 {after}"),
            (f"upper{index}", f"when v(xcore.node)=$&upper fall=1 {after}"),
            (f"cross{index}", f"when overdrive=0 fall=1 {after}"),
            (f"fall{index}", f"when v(pulse)=$&half fall=1 {after}"),
        ]
        for name, spec in rows:
            measures += [f"meas tran {name} {spec}", f"echo {name}_s = $&{name}"]
            names.append(f"{name}_s")

    with open(os.path.join(DECKS, "node_timing.sp")) as template:
        text = spice.fill(template.read(), {
            "HEADER": env["header"],
            "NETLIST": env["netlist"],
            "STDCELLS": os.path.expandvars(STDCELLS),
            "VC_LO": f"{levels['vc_lo_v']:.6f}",
            "VC_HI": f"{levels['vc_hi_v']:.6f}",
            "VBP": f"{levels['vbp_v']:.6f}",
            "BIT_CURRENTS": bit_currents,
            "SET_PWL": pwl(set_points),
            "CODE_SOURCES": code_sources,
            "STOP_TIME": f"{time:.4e}",
            "UPPER_DROP": UPPER_DROP,
            "MEASURES": "\n".join(measures),
        })
    output = spice.run(write_deck(env, "node_timing.sp", text), env["dir"])
    times = spice.parse_figures(output, names)

    pulses = []
    for index, (code, current, edge) in enumerate(edges):
        pulse = width.node_timing(
            current, times["supply_v"] - UPPER_DROP, levels["vth_v"], times["supply_v"],
            times[f"set{index}_s"], times[f"upper{index}_s"], times[f"cross{index}_s"],
            times[f"rise{index}_s"], times[f"fall{index}_s"])
        pulse["code"] = code
        pulses.append(pulse)
    return pulses


# whole generator, the transistors' width
def run_generator(env):
    lines = []
    with open(os.path.join(ROOT, "benches", "fixture.inc")) as fixture:
        for line in fixture:
            if line.startswith(".include spice/"):
                if "dertic.spice" in line:
                    lines.append(f".include {ROOT}/spice/dertic.spice\n")
                continue
            lines.append(line)
    with open(os.path.join(DECKS, "generator.ctl")) as template:
        control = spice.fill(template.read(), {"TRIM": TRIM, "CODE": CODE})
    text = "".join([
        f"* Dertic model: code {CODE} at trim {TRIM}, whole generator\n",
        f".include {env['header']}\n",
        f".include {env['netlist']}\n",
        f".include {os.path.expandvars(STDCELLS)}\n",
        *lines,
        "\n.control\nsave v(avdd) v(pulse)\n",
        control.split("\n", 1)[1],
        ".endc\n.end\n",
    ])
    output = spice.run(write_deck(env, "generator.sp", text), env["dir"])
    return spice.parse_figures(output, ["first_width_s", "second_width_s"])


# model terms from the bench pulses
def fit_terms(vdd, pulses):
    capacitance = float(np.mean([pulse["capacitance"] for pulse in pulses]))
    steer_delay, kick = width.fit_start([pulse["current"] for pulse in pulses], capacitance,
                                        [pulse["start_delay"] for pulse in pulses])
    set_offset = float(np.mean([pulse["rise_delay"] for pulse in pulses])) - steer_delay
    delay_fit = width.fit_delay([pulse["slope"] for pulse in pulses],
                                [pulse["comparator_delay"] for pulse in pulses])
    return {
        "capacitance": capacitance,
        "v_start": vdd + kick,
        "steer_delay": steer_delay,
        "set_offset": set_offset,
        "delay_fit": delay_fit,
    }


def terms_width(terms, v_th, levels, currents):
    return width.width(terms["capacitance"], terms["v_start"], v_th, levels, currents,
                       terms["delay_fit"], terms["set_offset"])


def main():
    env = environment()
    write_spiceinit(env["dir"])

    levels, bits, _ = run_currents(env)
    pulses = run_timing(env, levels, bits)
    transistors = run_generator(env)

    vdd = env["vdd"]
    terms = fit_terms(vdd, pulses)
    capacitance = terms["capacitance"]
    v_start = terms["v_start"]
    steer_delay = terms["steer_delay"]
    set_offset = terms["set_offset"]
    delay_fit = terms["delay_fit"]
    code_levels, code_currents = width.code_current(CODE, bits)
    model_width = terms_width(terms, levels["vth_v"], code_levels, code_currents)
    first_width = transistors["first_width_s"]
    second_width = transistors["second_width_s"]
    worst, _ = width.worst_error(model_width, [first_width, second_width])

    middle = (vdd + levels["vth_v"]) / 2
    at_middle = {bit: float(np.interp(middle, *bits[bit])) for bit in DAC_BITS}
    worst_ratio, worst_bit = width.worst_ratio_error(at_middle)
    code_slope = float(np.interp(levels["vth_v"], code_levels, code_currents)) / capacitance
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = [
        ("code8_error_pct", worst),
        ("model_width_ns", model_width * 1e9),
        ("transistor_first_width_ns", first_width * 1e9),
        ("transistor_second_width_ns", second_width * 1e9),
        ("code8_error_first_pct", width.error_pct(model_width, first_width)),
        ("code8_error_second_pct", width.error_pct(model_width, second_width)),
        ("trim", TRIM),
        ("c_node_pf", capacitance * 1e12),
        ("v_start_v", v_start),
        ("v_th_v", levels["vth_v"]),
        ("i_code8_ua", float(np.interp(middle, code_levels, code_currents)) * 1e6),
        ("i_bit0_ua", at_middle[0] * 1e6),
        ("bit_ratio_worst_pct", worst_ratio),
        ("bit_ratio_worst_bit", worst_bit),
        ("t_d_code8_ps", (delay_fit[0] + delay_fit[1] / code_slope) * 1e12),
        ("t_d_fixed_ps", delay_fit[0] * 1e12),
        ("t_d_overdrive_mv", delay_fit[1] * 1e3),
        ("t_ramp_start_ps", steer_delay * 1e12),
        ("t_set_ps", set_offset * 1e12),
    ]
    for pulse in pulses:
        code = pulse["code"]
        figures += [
            (f"bench_c_node_code{code}_pf", pulse["capacitance"] * 1e12),
            (f"bench_t_d_code{code}_ps", pulse["comparator_delay"] * 1e12),
            (f"bench_start_code{code}_ps", pulse["start_delay"] * 1e12),
            (f"bench_width_code{code}_ns", pulse["width"] * 1e9),
        ]
    figures.append(("cpu_s", cpu.ru_utime + cpu.ru_stime))
    spice.print_figures(figures)


if __name__ == "__main__":
    spice.bench_main("model", main)
