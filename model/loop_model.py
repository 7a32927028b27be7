"""Fine-gear loop in the z-domain at one corner, and the hops through the logic around the fitted oscillator."""

import subprocess
import sys
from pathlib import Path

import numpy as np

from model import gears

ROOT = Path(__file__).resolve().parent.parent
FREF_HZ = gears.FREF_HZ
FINE_PER_COARSE = 512
FINE_GEAR = 2
HOP_LOW = 9.0
HOP_HIGH = 18.0
# the datasheet's other hops, each pair run low to high and back
TABLE_HOPS = ((9.37, 18.0), (13.0, 13.37))
# the new word holds from the falling FREF edge to the next sample at FREF_D
WORD_FRACTION = 0.5 + gears.FREF_D_S * FREF_HZ
# the bias filter's opening that the loop must absorb at 900 MHz: the bias bench's rows hold the unit
# current's shift within 0.5 % and its time constant over 30 us at trim 63
DRIFT_SHIFT = -0.005
DRIFT_TAU_US = 30.0
DRIFT_FIGURES = ("drift_lock_cycle", "drift_phe_max_ui", "drift_out_of_fine_cycles", "drift_unlocked_cycles")


class ModelError(RuntimeError):
    pass


def rtl_sources():
    """The controller's sources in their compile order, as rtl/Makefile.inc lists them."""
    text = (ROOT / "rtl" / "Makefile.inc").read_text().replace("\\\n", " ")
    for line in text.splitlines():
        if line.startswith("RTL_SOURCES"):
            return line.split(":=", 1)[1].split()
    raise ModelError("rtl/Makefile.inc lists no RTL_SOURCES")


HOP_SOURCES = rtl_sources() + ["tb/cs_ckv_model.sv", "tb/tb_hop.sv"]


def coefficients(package=gears.PACKAGE, gear=FINE_GEAR):
    """alpha, rho and the delays of one gear, as the RTL package holds them."""
    try:
        values = gears.read_package(package)
    except (OSError, ValueError) as error:
        raise ModelError(str(error)) from error
    scale = 2.0 ** values["COEF_FRAC"]
    return dict(alpha=values[f"ALPHA_GEAR{gear}"] / scale, rho=values[f"RHO_GEAR{gear}"] / scale,
                delay=values["LOOP_DELAY"], integral_delay=values["INTEGRAL_DELAY"])


def code_table(dco):
    """Frequencies in Hz of coarse codes 0 to 16 with medium and fine at mid-scale."""
    try:
        table = np.array([dco[f"f_code{n}"] for n in range(17)], dtype=float) * 1e6
    except KeyError as missing:
        raise ModelError(f"the oscillator fit has no {missing.args[0]}") from None
    if not np.all(np.isfinite(table)) or np.any(np.diff(table) <= 0):
        raise ModelError("the coarse codes do not rise monotonically")
    return table


def local_step(table, frequency):
    """Coarse step in Hz near a frequency, from the steps at the middle of each code pair."""
    middles = (table[1:] + table[:-1]) / 2
    return float(np.interp(frequency, middles, np.diff(table)))


def fine_step(dco, table, frequency):
    """Fine step in Hz near a frequency.

    dco.sp measures the fine bank at c_mid only. Every bank feeds the same control mirror, so the
    fine step elsewhere is scaled by the local coarse step.
    """
    c_mid = int(dco["c_mid"])
    return dco["fine_step_mhz"] * 1e6 * local_step(table, frequency) / local_step(table, table[c_mid])


def calibrated_step(dco, table):
    """Coarse step in FCW units that calibration writes for the normaliser, measured from c_mid up."""
    c_mid = int(dco["c_mid"])
    if not 1 <= c_mid <= 15 or c_mid != dco["c_mid"]:
        raise ModelError(f"c_mid {dco['c_mid']} is not a coarse code from 1 to 15")
    return (table[c_mid + 1] - table[c_mid]) / FREF_HZ


def loop_gain(dco, fcw):
    """Fine-bank gain at FCW over the gain that the normaliser assumes (1 is the design)."""
    table = code_table(dco)
    if dco["fine_step_mhz"] <= 0:
        raise ModelError("the fine step is not positive")
    assumed = calibrated_step(dco, table) * FREF_HZ / FINE_PER_COARSE
    return fine_step(dco, table, fcw * FREF_HZ) / assumed


def closed_loop(gain, loop):
    """Bandwidth in Hz, peaking in dB and the largest pole radius of the fine gear."""
    word_fraction = loop.get("word_fraction", WORD_FRACTION)
    try:
        return gears.closed_loop_figures(gain, loop["alpha"], loop["rho"], loop["delay"],
                                         loop["integral_delay"], word_fraction)
    except ValueError as error:
        raise ModelError(f"loop gain {gain:.3f}: {error}") from error


def loop_figures(dco, package=gears.PACKAGE):
    """model.bw_* and model.peaking_* at 450 and 900 MHz, with the gain used at each."""
    loop = coefficients(package)
    figures = {}
    for fcw in (HOP_LOW, HOP_HIGH):
        label = f"{round(fcw * FREF_HZ / 1e6)}"
        gain = loop_gain(dco, fcw)
        bandwidth, peaking, radius = closed_loop(gain, loop)
        figures[f"loop_gain_{label}"] = gain
        figures[f"bw_{label}_mhz"] = bandwidth / 1e6
        figures[f"peaking_{label}_db"] = peaking
        figures[f"pole_radius_{label}"] = radius
    return figures


def write_fit(path, dco, stage_ps):
    """The oscillator and TDC fit that tb_hop reads: codes, medium and fine steps, stage, c_mid."""
    table = code_table(dco)
    c_mid = int(dco["c_mid"])
    lines = [f"{value:.6f}" for value in table]
    lines += [f"{dco['medium_step_mhz'] * 1e6:.6f}", f"{dco['fine_step_mhz'] * 1e6:.6f}",
              f"{stage_ps * 1e-12:.6e}", f"{c_mid}", f"{calibrated_step(dco, table):.6f}",
              f"{table[c_mid] / FREF_HZ:.6f}"]
    Path(path).write_text("\n".join(lines) + "\n")


def tb_hop_figures(text):
    """Every `name = value` line that tb_hop printed."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[1] == "=":
            try:
                found[fields[0]] = float(fields[2])
            except ValueError:
                raise ModelError(f"unreadable tb_hop line {line!r}") from None
    return found


def read_hops(text):
    """hop_up_us, hop_down_us and the count of failed checks from tb_hop's output.

    A hop that never settles is printed as the whole observation, which misses its row, so a failed
    check still gives a figure.
    """
    found = tb_hop_figures(text)
    missing = [name for name in ("hop_up_us", "hop_down_us", "failures") if name not in found]
    if missing:
        raise ModelError(f"tb_hop printed no {', '.join(missing)}")
    return dict(hop_up_us=found["hop_up_us"], hop_down_us=found["hop_down_us"], hop_failures=found["failures"])


def read_drift(text):
    """The drift run's figures from tb_hop's output, without those that a run that never locked leaves out."""
    found = tb_hop_figures(text)
    missing = [name for name in ("drift_lock_cycle", "failures") if name not in found]
    if missing:
        raise ModelError(f"tb_hop's drift run printed no {', '.join(missing)}")
    figures = {name: found[name] for name in DRIFT_FIGURES if name in found}
    figures["drift_failures"] = found["failures"]
    return figures


def run_hop_bench(folder, dco, stage_ps, arguments):
    """tb_hop through the RTL and the fitted oscillator (Icarus), with its output."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    write_fit(folder / "dco_fit.txt", dco, stage_ps)
    program = folder / "tb_hop.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "tb"), "-o", str(program)]
                           + [str(ROOT / name) for name in HOP_SOURCES], capture_output=True, text=True)
    if build.returncode != 0:
        raise ModelError(f"iverilog failed: {build.stderr.strip()}")
    done = subprocess.run(["vvp", "-n", str(program), f"+fit={folder / 'dco_fit.txt'}"] + list(arguments),
                          capture_output=True, text=True, cwd=folder, timeout=600)
    (folder / "tb_hop.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"tb_hop stopped ({done.returncode}): {done.stdout.strip()[-400:]}")
    return done.stdout


def hops(folder, dco, stage_ps, low=HOP_LOW, high=HOP_HIGH):
    """Hops from FCW low to high and back (450 to 900 MHz unless given)."""
    return read_hops(run_hop_bench(folder, dco, stage_ps, [f"+low={low}", f"+high={high}"]))


def drift(folder, dco, stage_ps, shift=DRIFT_SHIFT, tau_us=DRIFT_TAU_US, fcw=HOP_HIGH):
    """Acquisition at FCW while the oscillator drifts by shift with time constant tau_us from the run write,
    as after the bias filter's bypass opens, judged over five time constants."""
    return read_drift(run_hop_bench(folder, dco, stage_ps, [f"+high={fcw}", f"+drift={shift}",
                                                            f"+tau_us={tau_us}"]))


def hop_name(fcw):
    """An FCW as it stands in a figure's name: 9.37 becomes 9p37, 18.0 becomes 18."""
    return f"{fcw:g}".replace(".", "p")


def bench(corner, dco, tdc, preset):
    """The model bench's figures at one corner, with the jitter estimate at every process (the sign-off
    limits judge it at the typical corner alone)."""
    figures = loop_figures(dco)
    figures.update(hops(corner.folder / "hop", dco, tdc["stage_ps"]))
    for low, high in TABLE_HOPS:
        pair = hops(corner.folder / f"hop_{hop_name(low)}_{hop_name(high)}", dco, tdc["stage_ps"], low, high)
        figures[f"hop_{hop_name(low)}_to_{hop_name(high)}_us"] = pair["hop_up_us"]
        figures[f"hop_{hop_name(high)}_to_{hop_name(low)}_us"] = pair["hop_down_us"]
        figures["hop_failures"] += pair["hop_failures"]
    found = drift(corner.folder / "drift", dco, tdc["stage_ps"])
    if "drift_phe_max_ui" not in found:
        print("model bench: the drift run never locked, so its rows have no figure", file=sys.stderr)
    figures.update(found)
    figures["stage_ps"] = tdc["stage_ps"]
    figures["fine_step_khz"] = dco["fine_step_mhz"] * 1e3
    # imported here because the noise estimate itself uses this module's loop
    from model import noise
    codes = preset(dco, HOP_HIGH)
    try:
        figures.update(noise.estimate(corner, dco, codes, HOP_HIGH * FREF_HZ, tdc["stage_ps"],
                                      figures["loop_gain_900"], coefficients()))
    except noise.NoiseError as error:
        # the jitter row then fails for want of its figure, and the loop's figures still stand
        print(f"model bench: no noise estimate: {error}", file=sys.stderr)
    return figures
