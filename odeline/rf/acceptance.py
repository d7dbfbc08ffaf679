"""S-parameters by .ac port arithmetic against the .sp bench"""
import argparse
import math
import re
import sys
import time
from pathlib import Path

import numpy as np

from odeline import bench_decks, spice
from odeline.blocks import asdfda
from odeline.extract import lines
from odeline.rf import sparams
from odeline.tech import KIT_NAME, KitError
from odeline.worst import FigureError, greatest
from odeline.wrdata import read_wrdata

ROOT = Path(__file__).resolve().parents[2]
BENCH = bench_decks.DECKS / "sp.sp"
NETLIST, MODEL = asdfda.NETLIST, asdfda.MODEL
# kit sections of the typical corner, and its temperature
TYPICAL = (*(f".lib {library} {section}" for library, section in zip(
    ("cornerMOSlv.lib", "cornerRES.lib", "cornerCAP.lib"), asdfda.CORNERS["typical"])), ".temp 27")
BAND_HZ = (0.1e9, 40e9)
MAGNITUDE_LIMIT_DB = 0.05
PHASE_LIMIT_DEG = 0.5
# refuse a parameter this small in either result: at a matched port b is the residue of two near-equal
# terms and has no phase (the block's least, S12 at 0.1 GHz, is near -166 dB)
MAGNITUDE_FLOOR_DB = -200
Z0_OHM = sparams.Z0_OHM
# drive 2 V behind Z0: 1 V incident on a matched port
DRIVE_V = 2
AC_FILE = "ac_port{port}.txt"
# short name of each ngspice S name
PARAMETERS = {"S_1_1": "S11", "S_2_1": "S21", "S_1_2": "S12", "S_2_2": "S22"}
PORT_LINE = re.compile(r"^(v\S*)\s+(\S+)\s+(\S+)\s+(.*\bportnum\b.*)$", re.I)


class AcceptanceError(FigureError):
    """A bench, run or result from which the two methods can't be compared."""


def split_bench(text):
    """(title, circuit lines, control lines) of a bench: the title, the lines before .control, the rest."""
    lines = text.splitlines()
    if not lines:
        raise AcceptanceError("the bench is empty")
    starts = [index for index, line in enumerate(lines) if line.strip().lower() == ".control"]
    if len(starts) != 1:
        raise AcceptanceError(f"the bench has {len(starts)} .control lines, not 1")
    return lines[0], lines[1:starts[0]], lines[starts[0]:]


def _option(words, key, what):
    """The value after key in words; it must be there once."""
    found = [index for index, word in enumerate(words) if word.lower() == key]
    if len(found) != 1 or found[0] + 1 >= len(words):
        raise AcceptanceError(f"{what}: no single '{key} value'")
    return words[found[0] + 1]


def _number(word, what):
    try:
        return float(word)
    except ValueError:
        raise AcceptanceError(f"{what}: {word!r} is not a number") from None


def port_sources(circuit):
    """{port number: (line index, source name, node)} of the port sources in the circuit lines.

    Each port is a V source from its node to ground with 'portnum N z0 Z0_OHM', held at 0 V DC.
    """
    ports = {}
    for index, line in enumerate(circuit):
        match = PORT_LINE.match(line.strip())
        if not match:
            continue
        name, node, ground, rest = match.groups()
        words = rest.split()
        what = f"port source {name}"
        port = int(_number(_option(words, "portnum", what), what))
        if port not in (1, 2) or port in ports:
            raise AcceptanceError(f"{what}: port {port} is not 1 or 2, or has a source already")
        if ground.lower() not in ("0", "gnd"):
            raise AcceptanceError(f"{what}: its - node is {ground}, not ground")
        if _number(_option(words, "z0", what), what) != Z0_OHM:
            raise AcceptanceError(f"{what}: z0 is not {Z0_OHM} ohm")
        if _number(_option(words, "dc", what), what) != 0:
            raise AcceptanceError(f"{what}: DC is not 0 V")
        ports[port] = (index, name, node.lower())
    missing = [str(port) for port in (1, 2) if port not in ports]
    if missing:
        raise AcceptanceError(f"the bench has no source for port {', '.join(missing)}")
    return ports


def sweep_of(control):
    """The arguments of the control section's one sp line, e.g. 'lin 400 0.1g 40g'."""
    sweeps = [match.group(1) for line in control if (match := re.match(r"^\s*sp\s+(.+?)\s*$", line, re.I))]
    if len(sweeps) != 1:
        raise AcceptanceError(f"the bench has {len(sweeps)} sp lines, not 1")
    return sweeps[0]


def sp_deck(bench, header):
    """The bench as it stands, with header (models, netlist) after its title."""
    title, _, _ = split_bench(bench)
    return "\n".join([title, header, bench.split("\n", 1)[1]])


def probe(port):
    return f"vprobe{port}"


def ac_deck(bench, header, driven):
    """The bench's circuit with each port source replaced by a source behind Z0 and a 0 V probe; the
    driven port's source is DRIVE_V, the other's 0. An ac sweep as the bench's sp line writes each
    port's voltage and the current into the circuit."""
    title, circuit, control = split_bench(bench)
    ports = port_sources(circuit)
    circuit = list(circuit)
    names = []
    for port, (index, _, node) in ports.items():
        drive_v = DRIVE_V if port == driven else 0
        circuit[index] = "\n".join([f"vdrive{port} drive{port} 0 DC 0 AC {drive_v}",
                                    f"rdrive{port} drive{port} probe{port} {Z0_OHM}",
                                    f"{probe(port)} probe{port} {node} DC 0"])
        names += [f"v({node})", f"i({probe(port)})"]
    return "\n".join([title, header, *circuit, ".control", "set num_threads=1", f"ac {sweep_of(control)}",
                      "set wr_singlescale", "set wr_vecnames",
                      # write 15 digits: b at a matched port is a difference of near-equal terms
                      "set numdgt=15",
                      f"wrdata {AC_FILE.format(port=driven)} {' '.join(names)}", ".endc", ".end", ""])


def read_sp(folder):
    """(frequencies, S as f x 2 x 2) that the .sp run wrote in folder."""
    path = Path(folder) / sparams.SPARAMS_FILE
    freq_hz, vectors = read_wrdata(path, list(sparams.S_NAMES))
    try:
        network = sparams.network(freq_hz, vectors)
    except ValueError as error:
        raise AcceptanceError(f"{path}: {error}") from None
    return network.f, network.s


def read_ac(path, nodes):
    """(frequencies, {port: (voltage, current into the circuit)}) of one .ac run's file."""
    path = Path(path)
    names = [name for port in (1, 2) for name in (f"v({nodes[port]})", f"i({probe(port)})")]
    freq_hz, vectors = read_wrdata(path, names)
    ports = {port: (np.asarray(vectors[f"v({nodes[port]})"]), np.asarray(vectors[f"i({probe(port)})"]))
             for port in (1, 2)}
    return np.asarray(freq_hz, dtype=float), ports


def waves(volts, amps):
    """(a, b) power waves of a port from its voltage and the current into it, Z0_OHM reference."""
    scale = 2 * math.sqrt(Z0_OHM)
    return (volts + Z0_OHM * amps) / scale, (volts - Z0_OHM * amps) / scale


def s_from_runs(freq_hz, runs):
    """S (f x 2 x 2) = B A^-1 from two runs, runs[r] = {port: (voltage, current)}: column r of A and B
    holds the incident and reflected waves of run r. No run needs a matched far port."""
    freq = np.asarray(freq_hz, dtype=float)
    incident = np.zeros((len(freq), 2, 2), dtype=complex)
    reflected = np.zeros_like(incident)
    for column, run in enumerate(runs):
        for row, port in enumerate((1, 2)):
            volts, amps = (np.asarray(values, dtype=complex) for values in run[port])
            if volts.shape != freq.shape or amps.shape != freq.shape:
                raise AcceptanceError(f"run {column + 1}, port {port}: {volts.size} voltages and {amps.size} "
                                      f"currents for {len(freq)} frequencies")
            incident[:, row, column], reflected[:, row, column] = waves(volts, amps)
    # refuse runs whose incident waves are not independent
    condition = np.linalg.cond(incident)
    bad = np.nonzero(~(condition < 1e9))[0]
    if len(bad):
        raise AcceptanceError(f"the two runs' incident waves are not independent at "
                              f"{freq[bad[0]] / 1e9:.6g} GHz (condition {condition[bad[0]]:.3g})")
    # solve S A = B as A^T S^T = B^T
    return np.transpose(np.linalg.solve(np.transpose(incident, (0, 2, 1)), np.transpose(reflected, (0, 2, 1))),
                        (0, 2, 1))


def differences(freq_sp_hz, s_sp, freq_ac_hz, s_ac, band_hz=BAND_HZ):
    """{S name: (worst |dB difference|, its frequency, worst |phase difference| deg, its frequency)} over
    the band; the phase difference is the angle of S_ac / S_sp, -180 to 180 deg. On a tie, the lowest frequency."""
    freq, freq_ac = np.asarray(freq_sp_hz, dtype=float), np.asarray(freq_ac_hz, dtype=float)
    if freq_ac.shape != freq.shape or not np.allclose(freq_ac, freq, rtol=1e-9, atol=0):
        raise AcceptanceError(f"the .sp run has {len(freq)} frequencies and the .ac runs {freq_ac.size}, "
                              "or they differ")
    rows = {}
    for name, (row, column) in sparams.S_NAMES.items():
        short = PARAMETERS[name]
        by_sp, by_ac = np.asarray(s_sp)[:, row, column], np.asarray(s_ac)[:, row, column]
        for method, values in ((".sp", by_sp), (".ac", by_ac)):
            if not np.all(np.isfinite(values)):
                raise AcceptanceError(f"{short} by {method} holds NaN or infinity")
            small = np.nonzero(np.abs(values) < 10 ** (MAGNITUDE_FLOOR_DB / 20))[0]
            if len(small):
                raise AcceptanceError(f"|{short}| by {method} is under {MAGNITUDE_FLOOR_DB} dB at "
                                      f"{freq[small[0]] / 1e9:.6g} GHz: too small to compare in dB and phase")
        band_freq, ratio = sparams.in_band(freq, by_ac / by_sp, band_hz)
        worst_db, at_db_hz = sparams.greatest_point(band_freq, np.abs(20 * np.log10(np.abs(ratio))), short)
        worst_deg, at_deg_hz = sparams.greatest_point(band_freq, np.abs(np.degrees(np.angle(ratio))), short)
        rows[short] = (worst_db, at_db_hz, worst_deg, at_deg_hz)
    return rows


def failures(rows):
    """['S21: 0.06 dB at 3 GHz, past 0.05 dB', ...] of each difference past its limit."""
    found = []
    for short, (worst_db, at_db_hz, worst_deg, at_deg_hz) in rows.items():
        if worst_db > MAGNITUDE_LIMIT_DB:
            found.append(f"{short}: {worst_db:.4g} dB at {at_db_hz / 1e9:.4g} GHz, past {MAGNITUDE_LIMIT_DB} dB")
        if worst_deg > PHASE_LIMIT_DEG:
            found.append(f"{short}: {worst_deg:.4g} deg at {at_deg_hz / 1e9:.4g} GHz, past {PHASE_LIMIT_DEG} deg")
    return found


def worst_of(rows):
    """((dB, parameter), (deg, parameter)): the greatest differences over the parameters; on a tie, the first."""
    return (greatest({short: row[0] for short, row in rows.items()}),
            greatest({short: row[2] for short, row in rows.items()}))


def run_sp(bench, header, kit=KIT_NAME):
    """(frequencies, S) of the bench's own .sp run."""
    _, result = spice.run(sp_deck(bench, header), kit=kit, read=read_sp)
    return result


def run_ac(bench, header, driven, kit=KIT_NAME):
    """(frequencies, {port: (voltage, current)}) of one .ac run driving port driven."""
    _, circuit, _ = split_bench(bench)
    nodes = {port: node for port, (_, _, node) in port_sources(circuit).items()}
    _, result = spice.run(ac_deck(bench, header, driven), kit=kit,
                          read=lambda folder: read_ac(Path(folder) / AC_FILE.format(port=driven), nodes))
    return result


def s_by_ac(bench, header, kit=KIT_NAME, progress=None):
    """(frequencies, S) from the two .ac runs."""
    results = []
    for driven in (1, 2):
        if progress:
            progress(f".ac run driving port {driven}")
        results.append(run_ac(bench, header, driven, kit))
    (freq_1, run_1), (freq_2, run_2) = results
    if freq_1.shape != freq_2.shape or not np.allclose(freq_1, freq_2, rtol=1e-9, atol=0):
        raise AcceptanceError("the two .ac runs have different frequencies")
    return freq_1, s_from_runs(freq_1, [run_1, run_2])


def with_line_inductance(netlist, folder):
    """The netlist itself, or for an own extraction a copy in folder with each listed section's L put in series
    with its R, as the line step does for signoff."""
    netlist = Path(netlist)
    text = netlist.read_text()
    if not lines.digest_cards(text):
        return netlist
    try:
        split_text, _ = lines.split(text, netlist.parent)
    except lines.LinesError as error:
        raise AcceptanceError(f"{netlist}: {error}") from None
    Path(folder).mkdir(parents=True, exist_ok=True)
    path = Path(folder) / f"{netlist.stem}_lines.spice"
    path.write_text(split_text)
    return path


def header_lines(netlist, model=MODEL, folder=ROOT / "build" / "acceptance"):
    """Kit sections of the typical corner, the inductor model and the block netlist, an own extraction with its
    lines' L."""
    for path, what in ((netlist, "block netlist (run `make netlists`)"), (model, "inductor model")):
        if not Path(path).is_file():
            raise AcceptanceError(f"{path}: no such {what}")
    included = with_line_inductance(netlist, folder)
    return "\n".join([*TYPICAL, f".include {Path(model).resolve()}", f".include {Path(included).resolve()}"])


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m odeline.rf.acceptance",
                                     description="S-parameters of the block by .ac port arithmetic against its "
                                                 ".sp bench, typical corner")
    parser.add_argument("--bench", type=Path, default=BENCH, help=f"the .sp bench (default {BENCH})")
    parser.add_argument("--netlist", type=Path, default=NETLIST, help=f"the block netlist (default {NETLIST})")
    arguments = parser.parse_args(argv)
    start_s = time.monotonic()

    def progress(text):
        print(f"acceptance: {text} ({time.monotonic() - start_s:.1f} s)", flush=True)

    try:
        if not arguments.bench.is_file():
            raise AcceptanceError(f"{arguments.bench}: no such bench")
        # drop the cells' copies that xschem writes into a testbench's deck
        bench = bench_decks.top_level(arguments.bench.read_text())
        header = header_lines(arguments.netlist)
        # build every deck before the first run: a bench that the .ac runs can't follow fails first
        for driven in (1, 2):
            ac_deck(bench, header, driven)
        progress(f".sp run of {arguments.bench.name} on {arguments.netlist.name}")
        freq_sp_hz, s_sp = run_sp(bench, header)
        freq_ac_hz, s_ac = s_by_ac(bench, header, progress=progress)
        progress("runs done; comparing")
        rows = differences(freq_sp_hz, s_sp, freq_ac_hz, s_ac, BAND_HZ)
    except (ValueError, spice.SpiceError, KitError, OSError, bench_decks.BenchDeckError) as error:
        print(f"acceptance FAIL: {error}", flush=True)
        return 1
    print(f"method: S = B A^-1 over the two .ac runs; sweep {freq_sp_hz[0] / 1e9:.4g} to "
          f"{freq_sp_hz[-1] / 1e9:.4g} GHz, {len(freq_sp_hz)} points; compared {BAND_HZ[0] / 1e9:g} to "
          f"{BAND_HZ[1] / 1e9:g} GHz")
    print("| parameter | worst magnitude difference (dB) | at (GHz) | worst phase difference (deg) | at (GHz) |")
    print("|---|---|---|---|---|")
    for short, (worst_db, at_db_hz, worst_deg, at_deg_hz) in rows.items():
        print(f"| {short} | {worst_db:.3g} | {at_db_hz / 1e9:.4g} | {worst_deg:.3g} | {at_deg_hz / 1e9:.4g} |")
    (worst_db, db_name), (worst_deg, deg_name) = worst_of(rows)
    summary = (f"worst {worst_db:.3g} dB ({db_name}, limit {MAGNITUDE_LIMIT_DB}), {worst_deg:.3g} deg ({deg_name}, "
               f"limit {PHASE_LIMIT_DEG}), {time.monotonic() - start_s:.1f} s")
    past = failures(rows)
    if past:
        print("acceptance FAIL: " + "; ".join(past) + f"; {summary}", flush=True)
        return 1
    print(f"acceptance PASS: {summary}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
