#!/usr/bin/env python3
"""Fit of the VCO model at the corner signoff runs: tank admittance from sine-driven blocks."""

import argparse
import concurrent.futures
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent

# drive
FIT_FREQUENCY = 2.4e9
AMPLITUDES = (0.8, 1.0, 1.25, 1.5, 1.75)
REFERENCE_AMPLITUDE = 1.25
SETTLE_PERIODS = 24
MEASURE_PERIODS = 6
POINTS_PER_PERIOD = 200
ODD_HARMONICS = (3, 5, 7)

# The fit's runs are independent within each of its three stages, so up to FIT_WORKERS of them run
# at once, at the lowest priority, so that they mostly take cores that sign-off's own runs leave
# idle. Each run's figures are the same whatever the order.
FIT_WORKERS = 4
FIT_NICENESS = 19

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


class FitError(RuntimeError):
    pass


# corner from signoff's environment
def corner_files():
    try:
        directory = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        temp = float(os.environ["SIGNOFF_TEMP"])
    except KeyError as missing:
        raise FitError(f"signoff variable {missing} is not set")
    for path in (header, netlist):
        if not path.is_file():
            raise FitError(f"missing {path}")
    return directory, header, netlist, temp


def run_ngspice(directory, name, deck, niceness=0):
    """Runs one deck in its own folder, returns the log; any ngspice error is fatal."""
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT + f"setcs sourcepath = ( $sourcepath '{ROOT}' )\n")
    (folder / "run.sp").write_text(deck)
    command = ["ngspice", "-b", "run.sp"]
    if niceness:
        command = ["nice", "-n", str(niceness)] + command
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error\s*:|timestep too small", log, re.IGNORECASE | re.MULTILINE):
        raise FitError(f"ngspice failed in {folder}")
    return folder, log


# a plain bench deck at this corner
def corner_deck(deck_text, header, netlist):
    """A deck written for signoff's deck benches, with the corner's header and cells in place of
    its .lib line and its own copies of the cells, and every other path made absolute."""
    cells = set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))
    lines = []
    for line in deck_text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            lines += [f".include {header}", f".include {netlist}"]
            continue
        if keyword == ".include" and len(words) == 2:
            path = Path(words[1])
            if path.stem in cells:
                continue
            if not path.is_absolute():
                line = f".include {ROOT / path}"
        lines.append(line.replace("$ROOT", str(ROOT)))
    if not any(line.startswith(".include " + str(header)) for line in lines):
        raise FitError("the deck has no .lib line to put the corner in")
    return "\n".join(lines) + "\n"


# the tank without its coil
def tank_without_coil(vco_text):
    """abelia_vco with the coil taken out and the tank nodes brought out as ports."""
    lines, top, coil = [], 0, 0
    for line in vco_text.splitlines():
        if line.lower().startswith(".subckt abelia_vco "):
            line = line.replace(".subckt abelia_vco ", ".subckt abelia_tank_fixture tank_p tank_n ", 1)
            top += 1
        elif line.lower().startswith(".ends"):
            line = ".ends abelia_tank_fixture"
        elif line.lower().startswith("xcoil tank_p tank_n "):
            coil += 1
            continue
        lines.append(line)
    if top != 1 or coil != 1:
        raise FitError("abelia_vco.spice does not have the expected top and coil lines")
    return "\n".join(lines) + "\n"


# fundamental and harmonics over whole periods
def phasors(time, values, frequency, harmonics):
    """Complex amplitudes (peak, e^{j w t} convention) of the listed harmonics over the last
    whole periods of a uniformly sampled record."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.size < 2 or time.size != values.size:
        raise FitError("empty or ragged record")
    step = time[1] - time[0]
    if step <= 0 or not np.allclose(np.diff(time), step, rtol=1e-6, atol=1e-18):
        raise FitError("record is not uniformly sampled")
    span = time[-1] - time[0]
    periods = int(math.floor(span * frequency + 1e-6))
    if periods < 1:
        raise FitError("record shorter than one period")
    count = int(round(periods / frequency / step))
    time = time[-count - 1:-1]
    values = values[-count - 1:-1]
    omega = 2 * math.pi * frequency
    return {n: 2.0 / count * np.sum(values * np.exp(-1j * n * omega * time)) for n in harmonics}


def read_wrdata(path, columns):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 2 * columns:
        raise FitError(f"{path}: expected {columns} time/value pairs")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(columns)]


def drive_deck(header, netlist, fixture, code, amplitude, third=0j):
    period = 1.0 / FIT_FREQUENCY
    stop = (SETTLE_PERIODS + MEASURE_PERIODS) * period
    step = period / POINTS_PER_PERIOD
    bits = " ".join(f"vcode{k} code{k} 0 {{{(code >> k) & 1}*vdd}}\n" for k in range(5))
    return f"""model fit: sine-driven {fixture}
.include {header}
.include {netlist}
.include fixture.spice

vsupply vdd 0 {{vdd}}
iref vdd ibias 50u
venable enable 0 {{vdd}}
vrst rst_n 0 0
{bits}
* differential sine and third harmonic; the common mode floats as in the tank
vp tank_p mid_p sin(0 {amplitude / 2} {FIT_FREQUENCY})
vp3 mid_p mid sin(0 {abs(third) / 2} {3 * FIT_FREQUENCY} 0 0 {math.degrees(np.angle(third)) + 90})
vn mid mid_n sin(0 {amplitude / 2} {FIT_FREQUENCY})
vn3 mid_n tank_n sin(0 {abs(third) / 2} {3 * FIT_FREQUENCY} 0 0 {math.degrees(np.angle(third)) + 90})
xfixture tank_p tank_n vdd 0 ibias enable rst_n code0 code1 code2 code3 code4 out_p out_n div_out abelia_tank_fixture
cload_p out_p 0 50f
cload_n out_n 0 50f

.control
save v(tank_p) v(tank_n) v(mid) i(vp) i(vn) i(vsupply)
tran {step:.4g} {stop:.6g} 0 {step:.4g}
linearize v(tank_p) v(tank_n) v(mid) i(vp) i(vn)
wrdata drive.txt v(tank_p) v(tank_n) v(mid) i(vp) i(vn)
.endc
.end
"""


def drive(directory, header, netlist, code, amplitude, third=0j, tag=""):
    """Admittance and odd harmonic currents of the coil-less tank at one code and swing, with
    an optional third-harmonic voltage (phasor, e^{j w t}) added to the drive."""
    name = f"drive_code{code}_{amplitude:.3f}v" + ("_third" if third else "") + tag
    folder = Path(directory) / name
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fixture.spice").write_text(tank_without_coil((ROOT / "analog/abelia_vco.spice").read_text()))
    folder, _ = run_ngspice(directory, name, drive_deck(header, netlist, "tank", code, amplitude, third),
                            niceness=FIT_NICENESS)
    time, (v_p, v_n, v_mid, i_p, i_n) = read_wrdata(folder / "drive.txt", 5)

    # current into the tank at tank_p; vp's own current flows out of tank_p
    voltage = phasors(time, v_p - v_n, FIT_FREQUENCY, (1, 3))
    current = phasors(time, -i_p, FIT_FREQUENCY, (1,) + ODD_HARMONICS)
    if abs(abs(voltage[1]) - amplitude) > 0.01 * amplitude or abs(voltage[3] - third) > 0.01 * amplitude:
        raise FitError(f"{name}: drive reads {abs(voltage[1]):.4f} V and {abs(voltage[3]):.4f} V")
    admittance = current[1] / voltage[1]
    return {
        "amplitude": amplitude,
        "g": admittance.real,
        "c": admittance.imag / (2 * math.pi * FIT_FREQUENCY),
        "voltage": voltage[1],
        "admittance": admittance,
        "current": current,
        "harmonics": {n: abs(current[n]) for n in ODD_HARMONICS},
    }


def coil_admittance(coil, omega, temp):
    """Differential admittance of the lumped coil: series branch plus half of one end's shunt."""
    rs = coil["rs"] * (1 + coil["rs_tc1"] * (temp - 27.0))
    series = 1 / (rs + 1j * omega * coil["ls"]) + 1j * omega * coil["cs"]
    shunt = 1 / (1 / (1j * omega * coil["cox"]) + 1 / (1j * omega * coil["csi"] + 1 / coil["rsi"]))
    return series + shunt / 2


def coil_elements(path, temp):
    """The lumped coil's elements as written by the coil model."""
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*") or fields[0].startswith("."):
            continue
        values[fields[0].lower()] = fields
    try:
        elements = {
            "ls": float(values["ls"][3]),
            "rs": float(values["rs"][3]),
            "rs_tc1": float(values["rs"][4].split("=")[1]),
            "cs": float(values["cs"][3]),
            "cox": float(values["cox1"][3]),
            "csi": float(values["csi1"][3]),
            "rsi": float(values["rsi1"][3]),
        }
    except (KeyError, IndexError, ValueError):
        raise FitError(f"{path}: unexpected coil subcircuit")
    if values["cox2"][3] != values["cox1"][3] or values["rsi2"][3] != values["rsi1"][3]:
        raise FitError(f"{path}: coil is not symmetric")
    return elements


def fit(directory, header, netlist, temp):
    """Model parameters at this corner."""
    coil = coil_elements(ROOT / "analog/abelia_coil.spice", temp)
    with concurrent.futures.ThreadPoolExecutor(max_workers=FIT_WORKERS) as pool:
        return _fit(pool, coil, directory, header, netlist, temp)


def _fit(pool, coil, directory, header, netlist, temp):
    """fit's stages: swing sweep and bank bits, first third-harmonic guess, balanced third harmonic."""
    def drive_all(jobs):
        return list(pool.map(lambda job: drive(directory, header, netlist, *job), jobs))

    # tank at code 0 at each swing, and each bank bit alone at the reference swing
    runs = drive_all([(0, a) for a in AMPLITUDES] + [(1 << k, REFERENCE_AMPLITUDE) for k in range(5)])
    sweep, bits = runs[:len(AMPLITUDES)], runs[len(AMPLITUDES):]
    amplitudes = np.array([point["amplitude"] for point in sweep])
    offsets = amplitudes - REFERENCE_AMPLITUDE

    # Groszkowski: the core's third-harmonic current I3 develops V3 = -I3 / Y3 across the whole
    # tank, and V3 mixes back into the fundamental. We apply a V3 and keep the change of the
    # fundamental's admittance per volt of V3 (T), so the model can rebuild V3 at any code. The
    # same run gives the coil-less tank's own admittance at the third harmonic, which is far from
    # 3 w C while the core clips.
    omega3 = 3 * 2 * math.pi * FIT_FREQUENCY
    guesses = [-p["current"][3] / (coil_admittance(coil, omega3, temp) + 1j * omega3 * p["c"]) for p in sweep]
    firsts = drive_all([(0, p["amplitude"], guess) for p, guess in zip(sweep, guesses)])
    tanks3 = [(first["current"][3] - p["current"][3]) / guess for p, first, guess in zip(sweep, firsts, guesses)]

    # one Newton step onto the V3 that the coil and the clipping core agree on
    thirds = [-p["current"][3] / (tank3 + coil_admittance(coil, omega3, temp)) for p, tank3 in zip(sweep, tanks3)]
    balanced = drive_all([(0, p["amplitude"], third, "_balanced") for p, third in zip(sweep, thirds)])
    mixing, third_c, third_g = [], [], []
    for point, tank3, third, with_third in zip(sweep, tanks3, thirds, balanced):
        transfer = (with_third["admittance"] - point["admittance"]) / third
        mixing.append(-transfer * point["current"][3])
        third_c.append(tank3.imag / omega3)
        third_g.append(tank3.real)
        point["third"] = abs(third)

    # tank at code 0 against swing, quadratic about the reference
    c2, c1, c0 = np.polyfit(offsets, [p["c"] for p in sweep], 2)
    g2, g1, g0 = np.polyfit(offsets, [p["g"] for p in sweep], 2)
    kr2, kr1, kr0 = np.polyfit(offsets, [k.real for k in mixing], 2)
    ki2, ki1, ki0 = np.polyfit(offsets, [k.imag for k in mixing], 2)
    tc2, tc1, tc0 = np.polyfit(offsets, third_c, 2)
    tg2, tg1, tg0 = np.polyfit(offsets, third_g, 2)

    # bank bits against code 0 at the reference swing
    base = next(p for p in sweep if p["amplitude"] == REFERENCE_AMPLITUDE)

    params = {"temp_c": temp}
    params.update(coil)
    params.update({
        "a_ref": REFERENCE_AMPLITUDE,
        "c0": c0, "c1": c1, "c2": c2,
        "g0": g0, "g1": g1, "g2": g2,
        "kr0": kr0, "kr1": kr1, "kr2": kr2,
        "ki0": ki0, "ki1": ki1, "ki2": ki2,
        "c3_0": tc0, "c3_1": tc1, "c3_2": tc2,
        "g3_0": tg0, "g3_1": tg1, "g3_2": tg2,
    })
    for k, point in enumerate(bits):
        params[f"dc{k}"] = point["c"] - base["c"]
        params[f"dg{k}"] = point["g"] - base["g"]
    return params, sweep


PARAMETER_ORDER = ("temp_c", "ls", "rs", "rs_tc1", "cs", "cox", "csi", "rsi",
                   "a_ref", "c0", "c1", "c2", "g0", "g1", "g2", "kr0", "kr1", "kr2", "ki0", "ki1", "ki2",
                   "c3_0", "c3_1", "c3_2", "g3_0", "g3_1", "g3_2",
                   "dc0", "dc1", "dc2", "dc3", "dc4", "dg0", "dg1", "dg2", "dg3", "dg4")


def write_params(path, params, corner):
    lines = [f"# abelia_vco_model parameters at {corner}, written by benches/model_fit.py"]
    lines += [f"{name} {params[name]:.9g}" for name in PARAMETER_ORDER]
    Path(path).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=None, help="parameter file (default: model.params in the run folder)")
    args = parser.parse_args(argv)
    try:
        directory, header, netlist, temp = corner_files()
        params, sweep = fit(directory / "fit", header, netlist, temp)
    except FitError as error:
        print(f"model_fit: {error}", file=sys.stderr)
        return 1
    write_params(args.out or directory / "model.params", params, os.environ.get("SIGNOFF_CORNER", "?"))
    for point in sweep:
        print(f"fit at {point['amplitude']:.2f} V: G {point['g'] * 1e3:.4f} mS, C {point['c'] * 1e15:.2f} fF, "
              f"V3 {point['third'] * 1e3:.1f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
