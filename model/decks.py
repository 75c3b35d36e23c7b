# ------------------------------------------------------------------------------
# decks.py: stepped and steady runs of the extracted core
# ------------------------------------------------------------------------------

import dataclasses
import os
import re

# Each transient starts at its operating point, which holds still, so the
# first rail step or enable comes after a short lead and not after 5 ns idle
# at 5 ps steps. Everything after it runs as before, shifted in time. A
# sampled run's points came out the same to ten digits but the first, 0.8 ppm
# off; of the 56 points of a nominal run at tt, three moved by 6 to 14 ppm on
# the shifted time steps, and every figure stayed within 0.00011 points
# (2026-12-25).
LEAD    = 0.5e-9      # from the operating point to the first step of the rail
SETTLE  = 1.2e-9      # after each step of the rail
START   = 5e-9        # enable to a header's first window
PERIODS = 1           # ring periods in each of a point's two timings
EDGE    = 0.5e-9      # rail step edge
GAP     = 4e-9        # both headers off at a swap

# Transient tolerance. A looser one (reltol 2e-4, 20 ps) put PB's stepped
# frequency up to 0.037% short of a steady run, above model_shape's bound.
RELTOL   = 1e-4
MAX_STEP = 5e-12

# Steady runs, each timed over 8 periods from both edges from the third
# crossing of the level shifter's output, as a point is timed. Only the first
# crossing, the ring's start, runs fast (1.3 to 7.7 ppm); from the second on
# 8 periods agree with runs of 30 to 75 periods within 1.3 ppm at both
# headers, 1.62, 1.80 and 1.98 V and every corner (18 runs, 2026-12-25),
# below the 2 ppm that the six digits of the printed frequency resolve.
STEADY_ENABLE  = LEAD
STEADY_FIRST   = 3      # first crossing timed
STEADY_PERIODS = 8
STEADY_START   = 6e-9   # enable to the first edge, with margin
STEADY_MARGIN  = 0.97   # on the stepped transient's frequency at the same point

# Ring frequency at 1.58 V and its rise per volt above that, for each process
# at -40, 27 and 105 C, from the model's fits to the extracted core (sweep
# run of 2026-12-24). A point is held long enough for a ring 7% slower that
# rises 10% less, and the parser checks that every timed window closed
# inside its own point.
RING = {
    "ss": {-40.0: (216.0, 2.50), 27.0: (228.6, 1.91), 105.0: (262.2, 1.08)},
    "tt": {-40.0: (265.6, 2.34), 27.0: (279.0, 1.80), 105.0: (291.5, 1.39)},
    "ff": {-40.0: (321.3, 2.20), 27.0: (335.0, 1.70), 105.0: (348.1, 1.32)},
}
MARGIN = 0.93
RISE_MARGIN = 0.9

@dataclasses.dataclass(frozen=True)
class Step:
    role: str         # grid, held, temp, vss1 or sample
    mode: str         # pa or pb
    level: float      # VDD1 pin for pa, calibration source level for pb, over VSS1
    vss1: float


def lowest_hz(process, temp, level):
    table = RING[process]
    temps = sorted(table)
    temp = min(max(temp, temps[0]), temps[-1])
    upper = next(point for point in temps if point >= temp)
    lower = max(point for point in temps if point <= temp)
    share = 0.0 if upper == lower else (temp - lower) / (upper - lower)
    start, rise = (table[lower][k] + share * (table[upper][k] - table[lower][k]) for k in (0, 1))
    return MARGIN * start * 1e6 * (1 + RISE_MARGIN * rise * (level - 1.58))


def hold_time(process, temp, level, settle=SETTLE):
    """Up to half a period to the first crossing, then the two timings."""
    return settle + (PERIODS + 1.05) / lowest_hz(process, temp, level)


def header_at(header, temp):
    """The corner's header with another temperature."""
    if not re.search(r"(?m)^\.temp\s+\S+\s*$", header):
        raise ValueError("the corner's header holds no .temp line")
    return re.sub(r"(?m)^\.temp\s+\S+\s*$", f".temp {temp:g}", header)


def _pwl(points):
    return " ".join(f"{time:.9g} {value:.6g}" for time, value in points)


def _circuit(title, header_path, netlist_path, vdd_clean, sources):
    """Core, shaper and loads, with each source's value or waveform from sources."""
    return [
        title,
        f'.include "{header_path}"',
        f'.include "{netlist_path}"',
        "",
        "vvss   vss  0    0",
        f"vclean vdd  0    {vdd_clean}",
        f"vvss1  vss1 0    {sources['vss1']}",
        f"vsense vdd1 vss1 {sources['sense']}",
        f"vlevel level vss1 {sources['level']}",
        "rsource level cal_mid 5",
        "lsource cal_mid vcal 1n",
        "",
        f"vsela  sela_src 0 {sources['pa']}",
        f"vselb  selb_src 0 {sources['pb']}",
        f"ven    en_src   0 {sources['enable']}",
        "xbsela sela_src vss vss vdd vdd sel_vdd1 sky130_fd_sc_hd__buf_2",
        "xbselb selb_src vss vss vdd vdd sel_cal  sky130_fd_sc_hd__buf_2",
        "xben   en_src   vss vss vdd vdd ring_en  sky130_fd_sc_hd__buf_2",
        "",
        "xcore   vdd1 vcal vss1 vdd vss sel_vdd1 sel_cal ring_en lvl_out guasm_core",
        "xshaper lvl_out ring_clk vdd vss guasm_shaper",
        "xload   ring_clk vss vss vdd vdd clk_out sky130_fd_sc_hd__clkbuf_16",
        "xloadg  clk_out  vss vss vdd vdd clk_out_gray sky130_fd_sc_hd__clkbuf_8",
        "",
        f".options reltol={RELTOL:g}",
    ]


def deck(header_path, netlist_path, steps, process, temp, vdd_idle, vss1, vdd_clean, title="GUASM model fit points"):
    """One transient: every PA step, a swap, then every PB step, each timed on the ring tap."""
    time = LEAD
    sense, level, ground = [(0, vdd_idle)], [(0, 1.80)], [(0, vss1)]
    select = {"pa": [(0, 0)], "pb": [(0, 0)]}
    enable = [(0, 0)]
    windows, starts, mode_now = [], [], None

    for step in steps:
        rail = sense if step.mode == "pa" else level
        rail += [(time, rail[-1][1]), (time + EDGE, step.level)]
        ground += [(time, ground[-1][1]), (time + EDGE, step.vss1)]
        opens = time + SETTLE

        # Each header starts on its first step's rail and VSS1, so its start
        # time is taken at a known level and its first window opens on a
        # running ring.
        if step.mode != mode_now:
            if mode_now is not None:
                for wave in (select[mode_now], enable):
                    wave += [(time, wave[-1][1]), (time + 0.1e-9, 0)]
            time += GAP if mode_now else 2 * EDGE
            select[step.mode] += [(time, 0), (time + 0.1e-9, vdd_clean)]
            enable += [(time + 1e-9, 0), (time + 1.1e-9, vdd_clean)]
            starts.append((step.mode, time + 1.05e-9))
            time += 1e-9
            opens = time + START
            mode_now = step.mode

        length = hold_time(process, temp, step.level, opens - time)
        windows.append((step, opens, time + length))
        time += length

    sources = {"vss1": f"pwl {_pwl(ground)}", "sense": f"pwl {_pwl(sense)}", "level": f"pwl {_pwl(level)}",
               "pa": f"pwl {_pwl(select['pa'])}", "pb": f"pwl {_pwl(select['pb'])}", "enable": f"pwl {_pwl(enable)}"}
    lines = _circuit(title, header_path, netlist_path, vdd_clean, sources)
    lines += [
        ".control",
        "set num_threads=1",
        "save v(xcore.xring_n5) v(xcore.vr) v(vss1) v(vdd1) v(vcal) v(ring_clk) i(vsense) i(vlevel)",
        f"tran {MAX_STEP:g} {time:.9g}",
        "let ring = v(xcore.xring_n5) - v(vss1)",
        "let rail = v(xcore.vr) - v(vss1)",
        "let pin_pa = v(vdd1) - v(vss1)",
        "let pin_pb = v(vcal) - v(vss1)",
    ]
    half = f"{vdd_clean / 2:.6g}"
    for number, (mode, at) in enumerate(starts):
        lines += [f"meas tran edge_{number} when v(ring_clk)={half} rise=1 td={at:.9g}",
                  f"let start_{number} = edge_{number} - {at:.9g}"]
    opening = {}
    for number, (step, _, _) in enumerate(windows):
        opening.setdefault(step.mode, number)
    entries = {mode: number for number, (mode, _) in reversed(list(enumerate(starts)))}
    for number, (step, opens, closes) in enumerate(windows):
        start = f"$&start_{entries[step.mode]}" if opening[step.mode] == number else "nan"
        lines += point_lines(number, step, opens, closes, temp, start)
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", windows


def point_lines(number, step, opens, closes, temp, start="nan"):
    """Measures of one point on the vectors ring, rail and pin_pa or pin_pb, echoed as window and point lines."""
    supply = "i(vsense)" if step.mode == "pa" else "i(vlevel)"
    middle = f"{step.level / 2:.6g}"
    last = 2 * PERIODS + 2

    # Two timings of whole periods, from the first crossing of either edge
    # and from the next, so a point waits at most half a period and the two
    # edges' interpolation errors average out.
    return [
        f"meas tran c1_{number} when ring={middle} cross=1 td={opens:.9g}",
        f"meas tran c2_{number} when ring={middle} cross=2 td={opens:.9g}",
        f"meas tran c3_{number} when ring={middle} cross={last - 1} td={opens:.9g}",
        f"meas tran c4_{number} when ring={middle} cross={last} td={opens:.9g}",
        f"meas tran rail_{number} avg rail from=$&c1_{number} to=$&c3_{number}",
        f"meas tran pin_{number} avg pin_{step.mode} from=$&c1_{number} to=$&c3_{number}",
        f"meas tran i_{number} avg {supply} from=$&c1_{number} to=$&c3_{number}",
        f"let f_{number} = {2 * PERIODS} / (c3_{number} - c1_{number} + c4_{number} - c2_{number})",
        f"let current_{number} = -i_{number}",
        f"echo window {number} $&c4_{number} {closes:.9g}",
        f"echo point {number} {step.mode} {step.level:.6g} {temp:g} {step.vss1:.6g} $&f_{number} "
        f"$&rail_{number} $&pin_{number} $&current_{number} {start}",
    ]


def steady_crossings():
    """The four crossings of a steady run's two timings, the later two whole periods after the earlier."""
    first = STEADY_FIRST
    return first, first + 1, first + 2 * STEADY_PERIODS, first + 2 * STEADY_PERIODS + 1


def steady_stop(hertz):
    """Enable and start, then half a period a crossing up to the last timed and half a period more."""
    last = steady_crossings()[-1]
    return STEADY_ENABLE + STEADY_START + (last / 2 + 0.5) / (STEADY_MARGIN * hertz)


def steady_deck(header_path, netlist_path, runs, temp, vdd_idle, vss1, vdd_clean, title="GUASM model steady runs"):
    """One transient a (mode, level, expected frequency) run, each from its own operating point, timed at the level shifter."""
    sources = {"vss1": f"{vss1:g}", "sense": f"dc {vdd_idle:g}", "level": "dc 1.8", "pa": "dc 0", "pb": "dc 0",
               "enable": f"pwl 0 0 {STEADY_ENABLE:g} 0 {STEADY_ENABLE + 0.1e-9:g} {vdd_clean:g}"}
    half = f"{vdd_clean / 2:.6g}"
    lines = _circuit(title, header_path, netlist_path, vdd_clean, sources)

    # Each run stops at its last timed crossing; its stop time is only the
    # ceiling. Autostop checks the measure at every time point, which costs
    # about 0.2 s on a run's 8000 points and would cost more than it saves
    # on a stepped transient.
    lines += steady_autostop(half)
    lines += [".control", "set num_threads=1", "save v(lvl_out)"]
    for number, (mode, level, hertz) in enumerate(runs):
        rail, other = ("vsense", "vlevel") if mode == "pa" else ("vlevel", "vsense")
        lines += [
            f"alter {rail} dc = {level:.6g}",
            f"alter {other} dc = {vdd_idle if mode == 'pb' else 1.80:.6g}",
            f"alter vsela dc = {vdd_clean if mode == 'pa' else 0:g}",
            f"alter vselb dc = {vdd_clean if mode == 'pb' else 0:g}",
            *steady_lines(number, mode, level, hertz, temp, vss1, half),
            "destroy all",
        ]
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def steady_autostop(half):
    """Netlist lines that end each steady run at its last timed crossing."""
    return [".options autostop", f".meas tran last_crossing when v(lvl_out)={half} cross={steady_crossings()[-1]}"]


def steady_lines(number, mode, level, hertz, temp, vss1, half):
    """One steady run's transient and its two timings on v(lvl_out), echoed as a steady line."""
    return [
        f"tran {MAX_STEP:g} {steady_stop(hertz):.9g}",
        *(f"meas tran s{index}_{number} when v(lvl_out)={half} cross={cross}"
          for index, cross in enumerate(steady_crossings(), 1)),
        f"let g_{number} = {2 * STEADY_PERIODS} / (s3_{number} - s1_{number} + s4_{number} - s2_{number})",
        f"echo steady {number} {mode} {level:.6g} {temp:g} {vss1:.6g} $&g_{number}",
    ]
