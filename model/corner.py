"""Measures catch-step's blocks at one corner and runs the closed loop (sign-off command benches)."""

import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import bank_kick, make_bridges, measure, ngspice  # noqa: E402

FREF = 50e6
FCW_LOOP = 18.0
NT = 80
PHASE_OFFSET_UI = 0.25
SETTLE_CYCLES = 60
TRANSISTOR_CYCLES = 15
TRANSISTOR_MINUTES = 70
TRANSISTOR_T_MAX = "20p"
LOCK_CYCLES = 10
LOCK_PHE_UI = 0.1
LOCK_F_TOLERANCE = 300e3
LOCK_FINE_CODES = 2
START_ERROR_PCT = 1.0
START_SHIFT_LIMIT = 40
PHE_LATENCY = 1  # a logged PHE belongs to the sample one reference cycle back
AGREE_STEP_CYCLE = 5
AGREE_STEP_MEDIUM = 1
AGREE_CYCLES = 10
AGREE_MIN_PEAK = 8
UNPREFIXED = ("spur_dbc", "spur_any_dbc", "spur_any_offset_mhz", "deterministic_jitter_ps", "power_mw",
              "start_error_pct")

# register map, as in rtl/cs_pkg.sv
ADDR = dict(ctrl=0x00, fcw=0x01, gear_hold=0x02, phase_offset=0x03, p_ref=0x04, coarse_step=0x05,
            cfw=0x06, c_mid=0x07, trim=0x08, tilt=0x09, duty=0x0A, preset=0x0B)
CTRL_BIAS, CTRL_RUN, CTRL_FINE, CTRL_MANUAL, CTRL_HOLD = 1, 2, 3 << 2, 1 << 4, 1 << 6

# reference cycles of the cosimulation wrapper's timed CTRL writes (tb/loop_cosim.sv)
RUN_CYCLE = 1
HOLD_LATENCY = 1


class Corner:
    """The sign-off environment of one command-bench run."""

    def __init__(self):
        try:
            self.name = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
        except KeyError as missing:
            raise SystemExit(f"corner.py runs under signoff: {missing} is not set")

    def run(self, deck, name, extra=(), minutes=30, body=None):
        text = body if body is not None else ngspice.deck_body(ROOT / "benches" / deck)
        return ngspice.run(text, self.folder / name, name, self.header, self.netlist, extra, minutes)


def require(found, names, bench):
    missing = [name for name in names if name not in found]
    if missing:
        raise SystemExit(f"{bench} printed no {', '.join(missing)}")
    return found


def measure_dco(corner, carry_records=True):
    """Trim search and code table, by the product's order, from benches/dco.sp, with the carry records
    left out through the deck's own switch when carry_records is false."""
    body = ngspice.deck_body(ROOT / "benches" / "dco.sp")
    if not carry_records:
        switch = "let carry_records = 1"
        if body.count(switch) != 1:
            raise SystemExit(f"dco.sp holds {body.count(switch)} lines '{switch}', not one")
        body = body.replace(switch, "let carry_records = 0")
    names = ["trim", "tilt", "c_mid", "medium_step_mhz", "fine_step_mhz"] + [f"f_code{n}" for n in range(17)]
    return require(corner.run("dco.sp", "dco", body=body), names, "dco.sp")


def measure_kicks(corner):
    """The carry kicks from the records that dco.sp leaves in its run folder, as its post script reads them."""
    try:
        return bank_kick.figures(corner.folder / "dco")
    except bank_kick.KickError as error:
        raise SystemExit(f"dco.sp's carry records: {error}")


def measure_tdc(corner):
    """Stage delay of the TDC chain, from benches/tdc.sp."""
    return require(corner.run("tdc.sp", "tdc"), ["stage_ps", "span_ps"], "tdc.sp")


def preset(dco, fcw):
    """Coarse, medium and fine words that land nearest FCW·FREF, as calibration and the preset will."""
    codes = [dco[f"f_code{n}"] for n in range(17)]
    target = fcw * FREF / 1e6
    medium_step = dco["medium_step_mhz"]
    coarse = min(range(len(codes)), key=lambda n: abs(codes[n] - target))
    medium = 32 + round((target - codes[coarse]) / medium_step)
    if not 8 <= medium <= 56:
        raise SystemExit(f"no coarse code reaches {target:.1f} MHz within the medium bank")
    left = target - codes[coarse] - (medium - 32) * medium_step
    fine = min(max(64 + round(left / dco["fine_step_mhz"]), 16), 112)
    return coarse, medium, fine


def registers(dco, stage_ps, coarse, medium, fine, fcw=FCW_LOOP, offset_ui=PHASE_OFFSET_UI, hold=False):
    """Register writes for the loop run, in order, then the run line that starts FINE and, with hold, the
    later CTRL word that holds the controller in FINE."""
    p_ref = FREF ** -1 / (stage_ps * 1e-12)
    step = dco["fine_step_mhz"] * 1e6 * 512 / FREF
    c_mid = int(dco["c_mid"])
    cfw = dco[f"f_code{c_mid}"] * 1e6 / FREF
    writes = [
        ("ctrl", CTRL_BIAS | CTRL_MANUAL | CTRL_FINE),
        ("preset", coarse | medium << 8 | fine << 16),
        ("trim", int(dco["trim"])),
        ("tilt", int(dco["tilt"])),
        ("p_ref", round(p_ref * 16)),
        ("coarse_step", round(step * 2 ** 14)),
        ("cfw", round(cfw * 2 ** 16)),
        ("c_mid", c_mid),
        ("duty", 0x8000),
        ("gear_hold", 0b100),
        ("phase_offset", round(offset_ui * 2 ** 10)),
        ("fcw", round(fcw * 2 ** 16)),
    ]
    lines = [f"{ADDR[name]:02x} {value & 0xFFFFFFFF:08x}" for name, value in writes]
    run = CTRL_BIAS | CTRL_MANUAL | CTRL_FINE | CTRL_RUN
    lines.append(f"run {run:08x}")
    if hold:
        lines.append(f"hold {run | CTRL_HOLD:08x}")
    return "\n".join(lines) + "\n"


def hold_write_cycle(step_cycle=AGREE_STEP_CYCLE):
    """The cycle on which the wrapper writes the FINE hold, so that the controller obeys it from the cycle
    before the medium step on. The write is taken into CTRL on its cycle's falling edge and steers the
    controller from the next one."""
    cycle = step_cycle - 1 - HOLD_LATENCY
    if cycle <= RUN_CYCLE:
        raise ValueError(f"a medium step at cycle {step_cycle} leaves no cycle for the hold write after the "
                         "run write")
    return cycle


def compile_logic(folder, behavioural, tau_ps, step_cycle=0, hold_cycle=0):
    """Icarus build of the controller inside its cosimulation wrapper, with the bench's medium step from
    step_cycle on and the hold line of regs.txt written on hold_cycle, each when it is not 0."""
    sources = [ROOT / "rtl" / "cs_pkg.sv"] + sorted(p for p in (ROOT / "rtl").glob("*.sv") if p.name != "cs_pkg.sv")
    sources += [ROOT / "tb" / "beh_phase.sv", ROOT / "tb" / "loop_cosim.sv"]
    command = ["iverilog", "-g2012", "-o", str(folder / "ctl.vvp"), "-s", "loop_cosim",
               f"-Ploop_cosim.NT={NT}", f"-Ploop_cosim.BEHAVIOURAL_PHASE={int(behavioural)}",
               f"-Ploop_cosim.TAU_PS={tau_ps}", f"-Ploop_cosim.STEP_CYCLE={step_cycle}",
               f"-Ploop_cosim.RUN_CYCLE={RUN_CYCLE}", f"-Ploop_cosim.HOLD_CYCLE={hold_cycle}",
               f"-Ploop_cosim.STEP_MEDIUM={AGREE_STEP_MEDIUM}"] + [str(p) for p in sources]
    done = subprocess.run(command, capture_output=True, text=True)
    if done.returncode != 0:
        raise SystemExit(f"iverilog failed: {done.stderr.strip()}")


def read_trace(path):
    """Reference cycles as logged by the wrapper: cycle, time, PHE (UI), FE, mode, gear, words."""
    if not Path(path).is_file():
        raise SystemExit(f"{path}: the run left no trace")
    rows = []
    for line in Path(path).read_text().splitlines():
        if line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 10:
            raise SystemExit(f"{path}: unreadable trace line {line!r}")
        cycle, time_ps, phe, fe, mode, gear, coarse, medium, fine, status = fields
        rows.append(dict(cycle=int(cycle), t=float(time_ps) * 1e-12, phe=int(phe) / 2 ** 10,
                         fe=int(fe) / 2 ** 10, mode=int(mode), gear=int(gear), coarse=int(coarse),
                         medium=int(medium), fine=int(fine)))
    if not rows:
        raise SystemExit(f"{path}: no reference cycle was logged")
    return rows


def clock_edges(folder, vdd):
    """Rising edges of CKV and FREF from a loop run's waveforms."""
    t, (ckv, fref) = measure.read_wrdata(folder / "ckv.txt", 2)
    return measure.crossings(t, ckv, vdd / 2, "rise"), measure.crossings(t, fref, vdd / 2, "rise")


def realigned(rows):
    """FINE cycles within half a UI: the first is the realignment, whose error is the test offset."""
    return [row for row in rows if row["mode"] == 3 and abs(row["phe"]) <= 0.5]


def judge_trace(rows, ckv_edges, fref_edges, fcw):
    """Lock, spur and settling of a run that starts with a phase offset, and its final words."""
    # the series starts at the realignment, so an earlier wrap of R_R can't stand in for the initial
    # phase error
    aligned = realigned(rows)
    figures = dict(locked=0, words=(rows[-1]["coarse"], rows[-1]["medium"], rows[-1]["fine"]))
    if not aligned:
        return figures
    start = aligned[0]
    phe = [row["phe"] for row in rows if row["cycle"] >= start["cycle"]]
    edges = [e for e in fref_edges if e >= start["t"] - (PHE_LATENCY + 0.05) / FREF]
    count = min(len(phe), len(edges) - 1)
    if count < LOCK_CYCLES:
        return figures
    locked, first = measure.lock_window(phe[:count], ckv_edges, edges[:count + 1], fcw, n=LOCK_CYCLES)
    figures["locked"] = int(locked)
    if locked:
        window = (edges[first], edges[first + LOCK_CYCLES])
        figures["window"] = window
        figures["settle_ns"] = (window[0] - edges[0]) * 1e9
        figures["spur_dbc"] = measure.spur_dbc(ckv_edges, FREF, window)
        figures["f_mhz"] = measure.frequency(ckv_edges, *window) / 1e6
    figures["phe_first_ui"] = phe[0]
    figures["phe_last_ui"] = phe[count - 1]
    return figures


def judge(folder, fcw, vdd):
    ckv_edges, fref_edges = clock_edges(folder, vdd)
    return judge_trace(read_trace(folder / "trace.txt"), ckv_edges, fref_edges, fcw)


def write_params(folder, values):
    # a logic output that falls more than d_cosim's delay before the end of a step makes d_cosim cut that
    # step back, and a retried step that ends short of the output leaves Icarus ahead of ngspice (time
    # reversal), so a loop deck's largest step stays within the logic's delay
    step = values.get("t_max")
    if step is None:
        raise SystemExit("a loop deck needs t_max, its largest time step")
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9}
    seconds = float(step[:-1]) * scale[step[-1]] if step[-1] in scale else float(step)
    if seconds > make_bridges.DELAY_PS * 1e-12:
        raise SystemExit(f"t_max {step} exceeds the logic's {make_bridges.DELAY_PS} ps output delay")
    (folder / "loop_params.sp").write_text("".join(f".param {k}={v}\n" for k, v in values.items()))


def settle(corner, dco, stage_ps, coarse, medium, fine, cycles=SETTLE_CYCLES):
    """The fallback settling run: behavioural oscillator and phase domain around the real logic."""
    folder = behavioural(corner, dco, stage_ps, coarse, medium, fine, cycles, PHASE_OFFSET_UI, "settle")
    return judge(folder, FCW_LOOP, corner.vdd)


def bits(name, value, width):
    return [(f"{name}{i}", value >> i & 1) for i in range(width)]


def start_conditions(dco, vdd, coarse, medium, fine):
    """.ic lines for the loop run: the code levels on both sides of the logic's output resistors, one ring
    node low so the ring starts at once from its unstable equilibrium, and the ring's output at mid-supply."""
    levels = [("bias_en", 1), ("bias_bypass", 0)]
    levels += bits("t", int(dco["trim"]), 6) + bits("tilt", int(dco["tilt"]), 4)
    levels += [(f"c{i}", int(i < coarse)) for i in range(16)] + bits("m", medium, 6) + bits("f", fine, 7)
    lines = [f".ic v({name})={value * vdd:.6g} v(xlogic.o_{name})={value * vdd:.6g}" for name, value in levels]
    lines.append(".ic v(xana.xring.a1)=0")
    # the ckv buffer's coupling capacitor takes its charge from the operating point, so a3 and the buffer's
    # input start at the means that dco.sp read on the running ring; from a3 at mid-supply the ring ran
    # 0.4 % slow for its first 20 ns at tt while the buffer's input settled
    ring, buffer = start_levels(dco)
    lines.append(f".ic v(xana.xring.a3)={ring:.6g} v(xana.xring.bin)={buffer:.6g}")
    return "\n".join(lines) + "\n"


def start_levels(dco):
    """The ring node a3's and the ckv buffer input's mean levels on the running ring, from dco.sp."""
    levels = [float(dco[name]) for name in ("ring_mean_v", "buffer_mean_v")]
    if not all(0 < level < 1.5 for level in levels):
        raise SystemExit(f"dco.sp's running levels {levels} V lie outside the supply")
    return levels


def start_frequency(corner, dco, coarse, medium, fine, name="start"):
    """CKV's frequency on transistors at the loop's words, from benches/start.sp at the loop deck's step."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    values = dict(bits("b_t", int(dco["trim"]), 6) + bits("b_l", int(dco["tilt"]), 4) + bits("b_m", medium, 6)
                  + bits("b_f", fine, 7) + [(f"b_c{i}", int(i < coarse)) for i in range(16)])
    ring, buffer = start_levels(dco)
    values.update(ring_ic=f"{ring:.6g}", buffer_ic=f"{buffer:.6g}", t_max=TRANSISTOR_T_MAX)
    (folder / "start_params.sp").write_text("".join(f".param {k}={v}\n" for k, v in values.items()))
    return require(corner.run("start.sp", name), ["f_start_mhz"], "start.sp")["f_start_mhz"]


def model_frequency(dco, coarse, medium, fine):
    """The behavioural oscillator's frequency in MHz at a set of words, without carry kicks."""
    medium_step, fine_step = bank_steps(dco, coarse)
    return dco[f"f_code{coarse}"] + (medium - 32) * medium_step + (fine - 64) * fine_step


def start_words(dco, coarse, medium, fine, f_start_mhz, fcw=FCW_LOOP, fine_step=None):
    """The fine word that brings words running at f_start_mhz onto FCW·FREF, by the bank's fine step at the
    coarse word or by a step measured there."""
    if fine_step is None:
        _, fine_step = bank_steps(dco, coarse)
    if not fine_step > 0:
        raise ValueError(f"a fine step of {fine_step:g} MHz can't move the words onto FCW")
    shift = round((fcw * FREF / 1e6 - f_start_mhz) / fine_step)
    if abs(shift) > START_SHIFT_LIMIT or not 16 <= fine + shift <= 112:
        raise ValueError(f"the words ({coarse}, {medium}, {fine}) run at {f_start_mhz:.3f} MHz on transistors, "
                         f"{shift} fine codes from FCW")
    return coarse, medium, fine + shift


def start_in_lock(corner, dco, words):
    """Start words read on transistors twice: once at the settled words, and again where the bank's fine step
    puts FCW, whose reading gives the fine step across the fine bank's own carries. Returns the words, the
    frequency that the local step predicts there, and the two readings."""
    f_first = start_frequency(corner, dco, *words)
    first = start_words(dco, *words, f_first)
    if first == words:
        return words, f_first, (f_first, f_first)
    f_second = start_frequency(corner, dco, *first, name="start_check")
    step = (f_second - f_first) / (first[2] - words[2])
    start = start_words(dco, *first, f_second, fine_step=step)
    return start, f_second + (start[2] - first[2]) * step, (f_first, f_second)


def transistors(corner, dco, stage_ps, coarse, medium, fine, cycles, offset_ui, name="loop", step_cycle=0,
                hold=0):
    """The closed loop with every analog block as transistors and the real logic, with the FINE hold
    written on cycle hold when it is not 0."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, behavioural=False, tau_ps=stage_ps, step_cycle=step_cycle, hold_cycle=hold)
    (folder / "regs.txt").write_text(registers(dco, stage_ps, coarse, medium, fine, offset_ui=offset_ui,
                                               hold=hold > 0))
    write_params(folder, dict(fref_first="5n", t_stop=f"{(cycles + 0.5) * 20}n", t_max=TRANSISTOR_T_MAX))
    (folder / "loop_ic.sp").write_text(start_conditions(dco, corner.vdd, coarse, medium, fine))
    for deck in ("loop_logic.sp", "stub.sp"):
        (folder / deck).write_text((ROOT / "benches" / deck).read_text())
    (folder / "catch_step_analog.sp").write_text((ROOT / "spice" / "catch_step_analog.sp").read_text())
    corner.run("loop.sp", name, minutes=TRANSISTOR_MINUTES)
    return folder


def bank_steps(dco, coarse):
    """Medium and fine steps in MHz at a coarse code, interpolated between the coarse codes at which dco.sp
    read both banks."""
    read = {}
    for code in range(17):
        names = (f"medium_step_mhz_code{code}", f"fine_step_mhz_code{code}")
        if all(name in dco for name in names):
            steps = tuple(float(dco[name]) for name in names)
            if not all(math.isfinite(step) and step > 0 for step in steps):
                raise ValueError(f"dco.sp's bank steps at coarse code {code} are {steps}")
            read[code] = steps
    if len(read) < 2:
        raise ValueError("dco.sp gave bank steps at fewer than two coarse codes")
    codes = sorted(read)
    if not codes[0] <= coarse <= codes[-1]:
        raise ValueError(f"coarse code {coarse} lies outside the codes {codes[0]} to {codes[-1]} with bank steps")
    upper = next(code for code in codes if code >= coarse)
    lower = max(code for code in codes if code <= coarse)
    if upper == lower:
        return read[lower]
    share = (coarse - lower) / (upper - lower)
    return tuple(a + share * (b - a) for a, b in zip(read[lower], read[upper]))


def kick_parameters(dco, target_mhz=FCW_LOOP * FREF / 1e6):
    """The behavioural oscillator's carry kicks: the signed kicks that dco.sp read at the coarse code nearest
    the loop's frequency, among the codes with carry records."""
    codes = [code for code in range(17)
             if all(f"kick_{carry}_ui_code{code}" in dco for carry in bank_kick.CARRIES)]
    if not codes:
        raise ValueError("dco.sp gave no carry record")
    code = min(codes, key=lambda n: abs(dco[f"f_code{n}"] - target_mhz))
    values = {}
    for carry in bank_kick.CARRIES:
        kick = float(dco[f"kick_{carry}_ui_code{code}"])
        if not math.isfinite(kick) or abs(kick) >= 0.5:
            raise ValueError(f"dco.sp's {carry} kick at coarse code {code} is {kick} UI")
        values[f"beh_kick_{carry}"] = f"{kick:.6g}"
    return values


def behavioural(corner, dco, stage_ps, coarse, medium, fine, cycles, offset_ui, name, step_cycle=0, hold=0,
                 scale=1.0):
    """The transistor run's twin on the settling run's behavioural oscillator and phase domain, with every
    frequency of the oscillator scaled by scale."""
    folder = corner.folder / name
    folder.mkdir(parents=True, exist_ok=True)
    compile_logic(folder, behavioural=True, tau_ps=stage_ps, step_cycle=step_cycle, hold_cycle=hold)
    (folder / "regs.txt").write_text(registers(dco, stage_ps, coarse, medium, fine, offset_ui=offset_ui,
                                               hold=hold > 0))
    values = {f"beh_fc{n:02d}": f"{dco[f'f_code{n}'] * 1e6 * scale:.8g}" for n in range(17)}

    # the bank steps at the run's own coarse word, which these runs keep, instead of those at c_mid
    try:
        medium_step, fine_step = bank_steps(dco, coarse)
        values.update(kick_parameters(dco))
    except ValueError as error:
        raise SystemExit(f"behavioural oscillator: {error}")
    values.update(beh_km=f"{medium_step * 1e6 * scale:.6g}", beh_kf=f"{fine_step * 1e6 * scale:.6g}",
                  fref_first="5n", t_stop=f"{(cycles + 0.5) * 20}n", t_max="5p")
    write_params(folder, values)
    for deck in ("loop_logic.sp", "beh_dco.sp"):
        (folder / deck).write_text((ROOT / "benches" / deck).read_text())
    corner.run("loop_settle.sp", name, minutes=30)
    return folder


def step_response(stepped, plain, step_cycle=AGREE_STEP_CYCLE, cycles=AGREE_CYCLES, step=AGREE_STEP_MEDIUM):
    """The fine word's response to the medium step over the cycles after it: the stepped run's fine word less
    that of its twin without the step, so the response to the offset and any start error cancel."""
    stepped = {row["cycle"]: row for row in stepped}
    plain = {row["cycle"]: row for row in plain}
    span = range(step_cycle - 1, step_cycle + cycles + 1)
    missing = [n for n in span if n not in stepped or n not in plain]
    if missing:
        raise ValueError(f"the step response lacks reference cycles {missing}")
    base = plain[span[0]]["medium"]
    moved = [n for n in span if plain[n]["medium"] != base]
    if moved:
        raise ValueError(f"the controller moved the medium word itself at cycle {moved[0]}, so the fine word's "
                         "response is not the step's alone")
    for n in span:
        expected = base + (step if n >= step_cycle else 0)
        if stepped[n]["medium"] != expected:
            raise ValueError(f"cycle {n}: medium word {stepped[n]['medium']} where the step gives {expected}")
    for rows in (stepped, plain):
        aligned = realigned(list(rows.values()))
        if not aligned or aligned[0]["cycle"] > step_cycle:
            raise ValueError("the loop had not realigned by the medium step")
    return [stepped[n]["fine"] - plain[n]["fine"] for n in range(step_cycle + 1, step_cycle + cycles + 1)]


def agreement(stepped, plain, model_stepped, model_plain):
    """agree_pct and both peaks from the four run folders, the two responses as a table, and the transistors'
    response."""
    transistor = step_response(read_trace(Path(stepped) / "trace.txt"), read_trace(Path(plain) / "trace.txt"))
    model = step_response(read_trace(Path(model_stepped) / "trace.txt"),
                          read_trace(Path(model_plain) / "trace.txt"))
    figures = dict(agree_pct=agree_pct(transistor, model), agree_model_peak_codes=max(model, key=abs),
                   agree_transistor_peak_codes=max(transistor, key=abs))
    table = "# cycles after the medium step, the fine word's response on transistors and on the models\n"
    table += "".join(f"{n} {a} {b}\n" for n, (a, b) in enumerate(zip(transistor, model), start=1))
    return figures, table, transistor


def agree_pct(transistor, model, cycles=AGREE_CYCLES):
    """Largest difference between the transistor and model responses over the cycles after the step, as a
    percentage of the model's peak response."""
    if len(transistor) != cycles or len(model) != cycles:
        raise ValueError(f"a step response needs {cycles} cycles, got {len(transistor)} and {len(model)}")
    values = [float(v) for v in list(transistor) + list(model)]
    if not all(math.isfinite(v) for v in values):
        raise ValueError("a step response holds a value that is not a number")
    peak = max(abs(float(v)) for v in model)
    if peak < AGREE_MIN_PEAK:
        raise ValueError(f"the model's response peaks at {peak:g} codes, under {AGREE_MIN_PEAK}")
    return 100 * max(abs(float(a) - float(b)) for a, b in zip(transistor, model)) / peak


def start_error_pct(ckv_edges, f_settled):
    """CKV's frequency from 10 to 20 ns against its settled value: the ring starts from its operating point."""
    return 100 * (measure.frequency(ckv_edges, 10e-9, 20e-9) / f_settled - 1)


def check_lock(rows, ckv_edges, fref_edges, fcw=FCW_LOOP):
    """Count and lock of a transistor run started in lock, and the figures of its last ten reference cycles."""
    aligned = realigned(rows)
    if not aligned or len(fref_edges) < LOCK_CYCLES + 1:
        return dict(realigned=0, count_ok=0, lock_ok=0)
    first = rows.index(aligned[0])
    after = rows[first:]

    # the window's phase errors are those logged one reference cycle after each of its intervals starts
    window = (fref_edges[-LOCK_CYCLES - 1], fref_edges[-1])
    margin = 0.5 / FREF
    inside = [row for row in rows if window[0] - margin <= row["t"] <= window[1] + margin]
    judged = [row for row in inside if row["t"] > window[0] + margin]
    if first < 1 or not inside or inside[0]["cycle"] < aligned[0]["cycle"] or len(judged) != LOCK_CYCLES:
        return dict(realigned=0, count_ok=0, lock_ok=0, cycles_after=len(after) - 1)

    count_ok = counts_right(rows)

    # in lock: every phase error of the window small, the mean frequency on FCW, the fine word still
    f_settled = measure.frequency(ckv_edges, *window)
    fine = [row["fine"] for row in inside]
    fine_range = max(fine) - min(fine)
    phe_max = max(abs(row["phe"]) for row in judged)
    lock_ok = (phe_max < LOCK_PHE_UI and abs(f_settled - fcw * FREF) <= LOCK_F_TOLERANCE
               and fine_range <= 2 * LOCK_FINE_CODES)
    spur_any_dbc, spur_any_offset = measure.spur_any(ckv_edges, window, f_ref=FREF, f_expected=fcw * FREF)
    return dict(
        realigned=1, count_ok=int(count_ok), lock_ok=int(lock_ok), cycles_after=len(after) - 1,
        phe_max_ui=phe_max, fine_range_codes=fine_range, fine_low=min(fine), fine_high=max(fine),
        f_mhz=f_settled / 1e6, f_error_ppm=1e6 * (f_settled / (fcw * FREF) - 1),
        start_error_pct=start_error_pct(ckv_edges, f_settled),
        spur_dbc=measure.spur_dbc(ckv_edges, FREF, window), spur_any_dbc=spur_any_dbc,
        spur_any_offset_mhz=spur_any_offset / 1e6,
        deterministic_jitter_ps=measure.deterministic_jitter_ps(ckv_edges, window, f_expected=fcw * FREF),
        window=window)


def locked_run(folder, vdd):
    """The plain transistor run's checks from its trace and waveforms, with the power over the same window."""
    ckv_edges, fref_edges = clock_edges(folder, vdd)
    checked = check_lock(read_trace(folder / "trace.txt"), ckv_edges, fref_edges)
    if "window" in checked:
        ts, (i_vdda, i_vddd) = measure.read_wrdata(folder / "supply.txt", 2)
        window = checked.pop("window")
        checked["power_mw"] = (measure.power_mw(ts, i_vdda, vdd, *window)
                               + measure.power_mw(ts, i_vddd, vdd, *window))
    return checked


def counts_right(rows):
    """Right count: once realigned, every cycle's phase advance is FCW within a tenth of a cycle."""
    aligned = realigned(rows)
    return bool(aligned) and all(abs(row["fe"]) < 0.1 for row in rows[rows.index(aligned[0]) + 1:])


def step_count(folder):
    """Right count in the stepped run."""
    return int(counts_right(read_trace(Path(folder) / "trace.txt")))


def correction_sign(response, step=AGREE_STEP_MEDIUM):
    """A correction of the right sign: the fine word's first move after a medium step and its largest move
    both oppose the step, and the largest is at least AGREE_MIN_PEAK codes."""
    moves = [value for value in response if value != 0]
    if not moves:
        return 0
    peak = max(response, key=abs)
    against = -1 if step > 0 else 1
    return int(moves[0] * against > 0 and peak * against >= AGREE_MIN_PEAK)


def verdict(settled, checked):
    """Locked when the settling run locks and the transistor runs start true, count right, hold lock and
    correct a frequency step with the right sign."""
    start_ok = abs(checked.get("start_error_pct", math.inf)) <= START_ERROR_PCT
    parts = [settled["locked"], checked["count_ok"], checked["lock_ok"], checked.get("step_count_ok", 0),
             checked.get("sign_ok", 0), start_ok]
    return int(all(parts))


def main(argv):
    if len(argv) != 2 or argv[1] not in ("loop", "model"):
        raise SystemExit("usage: corner.py loop|model")
    corner = Corner()
    if argv[1] == "model":
        from model import loop_model, noise
        try:
            # the model reads no carry kick
            figures = loop_model.bench(corner, measure_dco(corner, carry_records=False), measure_tdc(corner),
                                       preset)
        except (KeyError, loop_model.ModelError, noise.NoiseError) as error:
            raise SystemExit(f"model bench: {error}")
        for name, value in figures.items():
            print(f"{name} = {value:.6g}")
        if "jitter_ps" in figures:
            print(f"model bench: at {corner.name}, jitter_ps ({figures['jitter_ps']:.3g} ps rms) and "
                  f"ring_1mhz_estimate_dbc ({figures['ring_1mhz_estimate_dbc']:.4g} dBc/Hz) are estimates from "
                  "the ring's impulse sensitivity and .noise at bias points; the limits judge jitter_ps at tt alone",
                  file=sys.stderr)
        return
    dco = measure_dco(corner)
    dco.update(measure_kicks(corner))
    tdc = measure_tdc(corner)
    coarse, medium, fine = preset(dco, FCW_LOOP)

    # two-run form: the whole transistor loop takes over 30 minutes a corner, so the settling run uses
    # the behavioural oscillator and phase domain fitted here, and short transistor runs started in lock
    # from the settled words show the count, the correction of a frequency step, spur and power
    stage_ps = tdc["stage_ps"]
    settled = settle(corner, dco, stage_ps, coarse, medium, fine)
    words = settled.pop("words")
    settled.pop("window", None)

    # start in lock: the settled words' frequency on transistors at the loop deck's step moves the fine word
    # onto FCW, and scales the behavioural oscillator to the transistors at those words
    try:
        start, f_start, readings = start_in_lock(corner, dco, words)
    except ValueError as error:
        raise SystemExit(f"loop bench: {error}")
    scale = f_start / model_frequency(dco, *start)
    run = (TRANSISTOR_CYCLES, 0.0)

    # the plain run is the lock run and the agreement's twin; the stepped run takes a one-code medium step
    # once the loop has realigned, on transistors and on the fitted models, each pair side by side on one
    # thread each, all four held in FINE through the step's window
    hold = hold_write_cycle()
    with ThreadPoolExecutor(max_workers=2) as pool:
        model_runs = [pool.submit(behavioural, corner, dco, stage_ps, *start, *run, name, step, hold, scale)
                      for name, step in (("model_plain", 0), ("model_step", AGREE_STEP_CYCLE))]
        model_plain, model_step = [future.result() for future in model_runs]
    with ThreadPoolExecutor(max_workers=2) as pool:
        transistor_runs = [pool.submit(transistors, corner, dco, stage_ps, *start, *run, name, step, hold)
                           for name, step in (("loop", 0), ("agree", AGREE_STEP_CYCLE))]
        folder = transistor_runs[0].result()
        try:
            agree_folder = transistor_runs[1].result()
        except ngspice.SimulationError as error:
            agree_folder = error

    checked = locked_run(folder, corner.vdd)
    figures = {"settle_locked": settled["locked"], "settle_ns": settled.get("settle_ns", math.nan),
               "settle_f_mhz": settled.get("f_mhz", math.nan), "start_settled_words_mhz": readings[0],
               "start_check_mhz": readings[1], "start_f_mhz": f_start, "start_fine_shift_codes": start[2] - words[2],
               "model_scale": scale}
    # an agreement that can't be had leaves loop.agree_pct unprinted, which fails its row, and the correction's
    # sign unproven, which fails lock; a failed simulation still fails the whole bench after them
    failure = None
    if isinstance(agree_folder, ngspice.SimulationError):
        failure = f"loop bench: the stepped transistor run failed: {agree_folder}"
    else:
        checked["step_count_ok"] = step_count(agree_folder)
        try:
            agreed, table, response = agreement(agree_folder, folder, model_step, model_plain)
            figures.update(agreed)
            checked["sign_ok"] = correction_sign(response)
            (corner.folder / "agree.txt").write_text(table)
        except (ValueError, SystemExit) as error:
            print(f"loop bench: no agreement figure: {error}", file=sys.stderr)
    figures.update({f"transistor_{name}": value for name, value in checked.items() if name not in UNPREFIXED})
    figures["locked"] = verdict(settled, checked)
    for name in UNPREFIXED:
        if name in checked:
            figures[name] = checked[name]
    figures["stage_ps"] = tdc["stage_ps"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if "deterministic_jitter_ps" in figures:
        lowest_mhz = 1.5 * FREF / LOCK_CYCLES / 1e6
        offset_mhz = figures["spur_any_offset_mhz"]
        print(f"loop bench: at {corner.name}, deterministic_jitter_ps "
              f"({figures['deterministic_jitter_ps']:.3g} ps rms) is the CKV edges' deviation from a quadratic "
              "trend over the last ten reference cycles of a noiseless transient run started in lock, so it holds "
              f"no random jitter; the fine word spanned {figures['transistor_fine_range_codes']:.0f} codes there; "
              "spur_any_dbc is the largest phase-modulation sideband from {lowest_mhz:.3g} to 25 MHz "
              f"over the same window, here at {offset_mhz:.4g} MHz", file=sys.stderr)
        if offset_mhz < 1.1 * lowest_mhz:
            print("loop bench: spur_any_dbc lies at the bottom of its search, where the loop's own correction "
                  "over the window, if it is still under way, reads as a sideband", file=sys.stderr)
    if failure:
        raise SystemExit(failure)


if __name__ == "__main__":
    main(sys.argv)
