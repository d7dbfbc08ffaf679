"""Analysis report of the amplifier."""
import math
import subprocess
import sys
from pathlib import Path

import matplotlib
import numpy as np

# Draw without a display
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from odeline.analysis import design
from odeline.analysis import device
from odeline.analysis import dfda
from odeline.analysis import ideal_decks as decks
from odeline.analysis import lossless
from odeline.analysis import tracking

COMMAND = "make analysis"
CORNERS = ("tt", "ss", "ff")
SWEEP_VGS_V = (0.5, 0.6, 0.7, 0.8, 0.9, 1.0)
PLOT_DPI = 80


def progress(text):
    print(f"analysis: {text}", flush=True)


def commit_name(root):
    """Short hash of HEAD, marked when tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise RuntimeError(f"cannot name the commit of this run: {error}") from None
    return f"{head} with uncommitted changes" if dirty else head


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def ghz(f_hz):
    return f"{f_hz / 1e9:.1f}"


def plot_cases(path):
    """Gain of the three cases over the 4-section conventional amplifier against frequency."""
    gm_z = lossless.gm_z_for(lossless.PAPER_OVER_CDA_DB["wt"])
    amplifier = lossless.uniform_amplifier(gm_z)
    x = np.linspace(0.01, 0.9, 90)
    omega = 2 * math.pi * lossless.LINE_FC_HZ * x
    reference = lossless.cda_reference(lossless.low_omega(), amplifier)[0]
    spec = decks.LineSpec(amplifier.as_gate.l_h, amplifier.as_gate.c_f, lossless.SECTIONS_AS)
    sweep = decks.Sweep(90, lossless.LINE_FC_HZ * 0.01, lossless.LINE_FC_HZ * 0.9)
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for case, colour in zip(lossless.CASES, ("tab:blue", "tab:orange", "tab:green")):
        left, right = lossless.CASES[case]
        equation = dfda.amplifier_gain(omega, amplifier, left, right) / reference
        axes.plot(x, 10 * np.log10(equation), color=colour, label=f"{case}, equations")
        deck = decks.run_cascade(spec, spec, spec, spec, amplifier.gm_as_s, amplifier.gm_df_s, case, sweep)
        axes.plot(deck.freq_hz / lossless.LINE_FC_HZ, 10 * np.log10(deck.gain / reference), ":", color=colour,
                  label=f"{case}, cascade deck")
    axes.set_xlabel("frequency / line cut-off")
    axes.set_ylabel("gain over 4-section CDA, dB")
    axes.set_ylim(-10, 30)
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


def plot_s21(path, curves):
    figure, axes = plt.subplots(figsize=(6, 3.4))
    for label, (freq_hz, s21, style) in curves.items():
        axes.plot(freq_hz / 1e9, s21, style, label=label)
    axes.axhline(8, color="k", lw=0.8)
    axes.axvspan(3, 15, color="0.9")
    axes.set_xlabel("frequency, GHz")
    axes.set_ylabel("|S21|, dB")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    plt.close(figure)


EQUATION_ROWS = [
    ("(1)", "as_load_current", "as printed"),
    ("(2)", "forward_current", "as printed"),
    ("(3)", "reverse_current", "reverse factor reflection/2, not (1 + reflection)/2, so that a terminated end returns nothing as (7) says; path n + k - 1 sections, the idle end half a section beyond the first tap"),
    ("(4)", "gate_voltage", "as printed"),
    ("(5), (7)", "as_current", "one function, reflection 1 or 0; the reverse term carries exp(-n gamma_d) for the path of (3)"),
    ("(5a)", "gate_line_power_w", "divides by the image impedance z0 sqrt(1 - x^2), where the printed form multiplies"),
    ("(5b)", "drain_line_power_w", "image impedance at the tap, z0 / sqrt(1 - x^2)"),
    ("(6), (8)", "as_gain_wot, as_gain_wt", "as printed when gate and drain lines share one cut-off; otherwise each line's own sqrt(1 - x^2)"),
    ("(9)", "df_direct_current", "as printed"),
    ("(10)", "df_reverse_current", "without the further exp((gamma_d - gamma_g)/2), which a line fed at its port does not have"),
    ("(11)", "df_end_currents", "both ends, each fed by its own wave"),
    ("(12)", "df_gain", "as (10)"),
    ("(13), (14)", "cascade_gain, total_gain", "as printed; amplifier_gain also feeds both sides' waves at once"),
    ("(15), (16)", "attenuation_gate_np, attenuation_drain_np", "as printed; phase 2 asin(x) of the lumped line"),
]


def section_equations():
    return ["## Equations", "",
            "Each equation of the reference paper's section II is one function of `odeline/analysis/dfda.py`, "
            "SI units in and power ratios out. The lossless case is the same code with zero loss. Where a printed "
            "equation disagrees with its neighbours, the function follows the circuit, and the table says how.", "",
            table(["equation", "function", "form used"], EQUATION_ROWS), ""]


def section_lossless(plot_name):
    progress("lossless comparisons")
    gm_z_paper = lossless.gm_z_for(lossless.PAPER_OVER_CDA_DB["wt"])
    lines = ["## Lossless comparison with a 4-section conventional amplifier", "",
             "Each case of the (2-2) amplifier stands over a 4-section conventional amplifier of the same gm and "
             "line impedance z0, read at 0.5 % of the cut-off. Four readings stand beside the paper's figure: "
             "the stage equations with the two sides' waves added as voltages on the dual-feed gate line (as the "
             "circuit adds them), the same with the sides' powers added as (13) and (14) do, the printed reverse "
             "factor (1 + reflection)/2 in place of reflection/2, and the ideal-element deck of the whole circuit, "
             "in which the split drain lines run straight into the dual-feed gate line.", ""]
    for gm_z in (1.0, gm_z_paper):
        rows = []
        for row in lossless.comparison_rows(gm_z):
            cascade_db = lossless.cascade_over_cda_db(gm_z, row["case"], lossless.LOW_X)
            rows.append([row["case"], f"+{row['paper_db']:.0f}", f"{row['voltage_db']:+.2f}", f"{row['power_db']:+.2f}",
                         f"{row['printed_reflection_db']:+.2f}", f"{cascade_db:+.2f}"])
        lines += [f"gm x z0 = {gm_z:.3f}:", "",
                  table(["case", "paper, dB", "stage, voltage, dB", "stage, power, dB", "printed reverse factor, dB",
                         "cascade deck, dB"], rows), ""]
    lines += [
        "What gives each figure:", "",
        f"- The terminated case (wt) stands 2 (gm z0)^2 over the conventional amplifier in every reading, because a "
        f"two-stage gain (gm^4) is set against a one-stage gain (gm^2). It equals the paper's +6 dB only at "
        f"gm x z0 = {gm_z_paper:.3f}. Nothing in the paper's section II fixes that product.",
        "- Open idle ends (wot) return the reverse half of every split-line current to the load, a factor 4 in power "
        "at low frequency: +6.02 dB over wt in the stage equations, not the paper's +12 dB. The printed reverse "
        "factor (1 + reflection)/2 gives 9.54 dB over wt. In the whole circuit nothing resistive loads the "
        "interstage once both idle terminations are gone, so its lossless low-frequency gain has no limit: the "
        "deck's figure grows 12 dB each time the frequency halves (cascade column read at 0.5 % of the cut-off).",
        "- One side terminated: the stage equations give +3.52 dB over wt by voltage and +3.98 dB by power. The "
        "whole circuit gives +6.02 dB, the paper's figure, because the interstage is then loaded by one idle "
        "termination instead of two. The paper's +18 dB for wot is 6 dB over its one-side figure, a further halving "
        "of the interstage load that no idle termination is left to make.",
        "",
        f"![Gain of the three cases over the 4-section conventional amplifier at gm x z0 = {gm_z_paper:.3f}, "
        f"lossless]({plot_name})", ""]
    return lines


def tracking_rows():
    sets = tracking.reference_sets()
    rows = []
    for name, (lines, gm_as_s, gm_df_s) in sets.items():
        gate, drain, df_gate, df_drain = lines
        four = [tracking.with_taps(spec, 4) for spec in (gate, drain)]
        checks = [("4-section conventional", tracking.track_cda(*four, gm_as_s)),
                  ("split stage, terminated", tracking.track_as_stage(gate, drain, gm_as_s, "terminated")),
                  ("split stage, open", tracking.track_as_stage(gate, drain, gm_as_s, "open")),
                  ("dual-feed stage", tracking.track_df_stage(df_gate, df_drain, gm_df_s))]
        for case in ("wt", "wot", "one_side"):
            checks.append((f"{case}, stage by stage", tracking.track_staged(*lines, gm_as_s, gm_df_s, case)))
        for case in ("wt", "wot", "one_side"):
            checks.append((f"{case}, whole circuit", tracking.track_cascade(*lines, gm_as_s, gm_df_s, case)))
        for label, (deviation_db, f_hz) in checks:
            verdict = "tracks" if tracking.tracks(deviation_db) else "misses"
            rows.append([name, label, f"{deviation_db:+.2f}", ghz(f_hz), verdict])
    return rows


def section_tracking_table():
    progress("equations against the ideal-element decks")
    return ["## Equations against a second simulation", "",
            "ngspice decks of ideal lumped LC lines with VCCS gain cells (`odeline/analysis/ideal_decks.py`, "
            "analysis only) stand for each stage and for the whole circuit. Lines are 50 ohm with a 40 GHz cut-off, "
            "gm 20 mS, and in the lossy set 1.5 ohm per inductor, 5 ohm of gate resistance and 1 kohm across each "
            f"drain. Tolerance: the equations stay within {tracking.TOLERANCE_DB} dB of a deck from 2 % to "
            f"{tracking.TRACK_X_MAX:.0%} of the lowest line cut-off. Past that the decks' plain resistive terminations "
            "stand off the image impedance that the equations assume. A factor of 2 in power is 3 dB, and swapped "
            "gate and drain lines of unlike values miss by 1.8 dB (`tests/test_analysis_tracking.py`).", "",
            table(["set", "circuit", "worst deviation, dB", "at, GHz", "verdict"], tracking_rows()), "",
            "Stage by stage, the decks' outputs are superposed on the dual-feed gate line as the equations do. The "
            "whole circuit with an open idle end does not follow the stage equations, which assume a matched "
            "interstage: those two cases are listed misses in `signoff/pending`.", "",
            "Against the block's schematic (`schematics/asdfda.sch`), the equations take the typical corner's "
            "devices at the mirrors' bias and the schematic's line values and spiral losses; the tolerance is the "
            f"same {tracking.TOLERANCE_DB} dB, on the shape of S21 over 3-15 GHz taken from its 3 GHz value, since the "
            "equations leave out the chokes, the idle and centre resistors and the DC blocks that set its level. "
            "`tests/test_block_tracking.py` holds it; the report does not simulate the block, and the test's last "
            "figure stands in `signoff/pending` (analysis:tracking).", ""]


def device_rows(splits):
    rows = []
    figures = {}
    for corner in CORNERS:
        vgs_v = splits[corner].as_mirror.vgs_v
        for size in ("as", "df"):
            f = device.device_figures(size, vgs_v, device.VDD_V, corner)
            figures[(size, corner)] = f
            rows.append([size, corner, f"{vgs_v:.4f}", f"{f.id_a * 1e3:.3f}", f"{f.gm_s * 1e3:.2f}",
                         f"{f.cgg_ac_f * 1e15:.1f}", f"{f.cgg_f * 1e15:.1f}", f"{f.cdd_ac_f * 1e15:.1f}",
                         f"{f.rds_ac_ohm:.0f}", f"{f.rg_ohm:.1f}"])
    return rows, figures


def section_devices(choice):
    progress("devices at the chosen bias")
    rows, figures = device_rows(choice.splits)
    hand = {size: device.hand_cgg_f(size) for size in ("as", "df")}
    at_08 = {size: device.device_figures(size, 0.8, device.VDD_V, "tt") for size in ("as", "df")}
    hand_rows = [[size, f"{hand[size].cox_wl_f * 1e15:.1f}", f"{hand[size].saturated_f * 1e15:.1f}",
                  f"{at_08[size].cgg_ac_f * 1e15:.1f}", f"{at_08[size].cgg_ac_f / hand[size].saturated_f:.2f}"]
                 for size in ("as", "df")]
    cox = device.gate_oxide_capacitance_f_per_m2()
    sweep_rows = []
    for size in ("as", "df"):
        for f in device.device_sweep(size, SWEEP_VGS_V, "tt"):
            sweep_rows.append([size, f"{f.vgs_v:.2f}", f"{f.id_a * 1e3:.3f}", f"{f.gm_s * 1e3:.2f}",
                               f"{f.cgg_ac_f * 1e15:.1f}", f"{f.cdd_ac_f * 1e15:.1f}", f"{f.rds_ac_ohm:.0f}",
                               f"{f.rg_ohm:.1f}"])
    lines = ["## Gain devices at the operating point", "",
             "Active-split (as) device: `sg13_lv_nmos` w 12.5 um (10 fingers of 1.25 um), m 3. Dual-feed (df) "
             "device: w 17.5 um (14 fingers), m 3. Both at L 0.13 um, the kit's least 1.2 V gate (rules Gat.a, "
             "Gat.a1), not the paper's 0.12 um, and rfmode 1, VDS 1.2 V, 27 C, at the gate voltage that the bias "
             "mirrors set (next section). gm, Id from `op`; Cgg, Cdd, Rds and Rg from the gate and drain admittances "
             "of a 1 GHz `ac`, because the rfmode 1 model's quasi-static capacitances (op Cgg column) leave out its "
             "non-quasi-static gate charge.", "",
             table(["device", "corner", "VGS, V", "Id, mA", "gm, mS", "Cgg at 1 GHz, fF", "Cgg from op, fF",
                    "Cdd at 1 GHz, fF", "Rds, ohm", "Rg, ohm"], rows), "",
             "Over the bias range at the typical corner:", "",
             table(["device", "VGS, V", "Id, mA", "gm, mS", "Cgg at 1 GHz, fF", "Cdd at 1 GHz, fF", "Rds, ohm",
                    "Rg, ohm"], sweep_rows), "",
             "The gate capacitance that the paper's equations call Cgs is what a gate line sees at each tap: the "
             "device's Cgg with its drain at AC ground, read here at 1 GHz.", "",
             f"Hand calculation of the gate capacitance: Cox = eps_ox / tox = {cox * 1e3:.2f} fF/um^2 from the "
             "kit's typical oxide thickness, times W L, and 2/3 of it for a saturated channel, against the model's "
             "Cgg at VGS 0.8 V, typical. The ratio is held within 1.10 to 1.35 (`tests/test_analysis_device.py`): "
             "the model adds overlap and fringe capacitance to the channel's 2/3.", "",
             table(["device", "Cox W L, fF", "2/3 Cox W L, fF", "model Cgg at 1 GHz, fF", "model over hand"],
                   hand_rows), ""]
    return lines, figures


def section_power(choice):
    rows = []
    for corner, split in choice.splits.items():
        rows.append([corner, f"{split.as_mirror.vgs_v:.4f}", f"{split.as_mirror.i_out_a[0] * 1e3:.3f}",
                     f"{split.df_mirror.i_out_a[0] * 1e3:.3f}", f"{split.as_mirror.vds_error_pct:.1f}",
                     f"{split.gain_power_w * 1e3:.2f}", f"{split.reference_power_w * 1e3:.3f}",
                     f"{split.total_power_w * 1e3:.2f}", f"{split.gm_as_s * 1e3:.2f}", f"{split.gm_df_s * 1e3:.2f}"])
    limits = choice.limits
    return ["## Power split", "",
            f"Each gate line takes its DC bias from a current mirror: a reference of "
            f"{device.REFERENCE_FINGERS} fingers of 1.25 um, L 0.13 um, for the four active-split devices "
            f"(1:{choice.mirror_ratio_as:.0f}) and one for the two dual-feed devices "
            f"(1:{choice.mirror_ratio_df:.0f}), fed with a constant current on each IBIAS pin. The gain "
            f"devices sit at VDS 1.2 V and the references at VDS = VGS, so on the schematic the devices draw more "
            f"than the ratio says (mirror error). The chosen reference current is the largest on a 1 uA grid "
            f"that keeps the gain devices at {limits.gain_power_tt_max_w * 1e3:.0f} mW or less at the typical "
            f"corner, the references at "
            f"{limits.reference_power_max_w * 1e3:.0f} mW or less, and the whole at "
            f"{limits.total_power_max_w * 1e3:.2f} mW or less (5 % under 45 mW) at every corner.", "",
            f"Chosen: {choice.i_ref_as_a * 1e6:.0f} uA on each reference. Worst corner for power: "
            f"{choice.worst_corner}.", "",
            table(["corner", "VGS, V", "Id as, mA", "Id df, mA", "mirror error, %", "gain devices, mW",
                   "references, mW", "total, mW", "gm as, mS", "gm df, mS"], rows), "",
            "Reference power counts each reference current at 1.2 V. Mismatch is not yet in these figures: the "
            "5 % margin over mismatch is judged by the block's 40-sample Monte Carlo.", ""]


def section_cutoffs(devices, proposed):
    lines = ["## Line cut-offs", "",
             "Cut-off 2/sqrt(L C) of each line at the typical corner's operating point, with C_C = "
             f"{design.TABLE_1.cc_f * 1e12:.1f} pF in front of each dual-feed gate.", ""]
    for name, values in (("Table 1 line values", design.TABLE_1), ("proposed line values", proposed)):
        rows = [[row["line"], f"{row['l_h'] * 1e9:.2f}", f"{row['c_f'] * 1e15:.1f}", f"{row['z0_ohm']:.1f}",
                 ghz(row["fc_hz"]), f"{row['over_15_ghz']:.2f}", f"{row['over_22_ghz']:.2f}"]
                for row in design.cutoff_rows(devices, values)]
        lines += [f"{name}:", "", table(["line", "L, nH", "C per tap, fF", "z0, ohm", "cut-off, GHz",
                                         "over 15 GHz", "over 22 GHz"], rows), ""]
    lines += ["Proposed values follow three rules at the typical corner, rounded to 10 pH: Lg makes the input gate "
              "line 50 ohm (input match); Ld makes each end of the dual-feed drain line 100 ohm, so that the two "
              "ends meet in 50 ohm at the combiner without a transformer; Lint puts the dual-feed gate line's "
              "cut-off at the input line's, so that the interstage limits the band no more than the input does. "
              f"Every cut-off stays at least {design.CUTOFF_MARGIN} times over 22 GHz.", ""]
    return lines


def section_gain(devices_by_corner, proposed, plot_name, plot_path):
    progress("gain estimates")
    freq_hz = design.band_frequencies_hz()
    rows = []
    curves = {}
    for name, values in (("Table 1", design.TABLE_1), ("proposed", proposed)):
        for corner in CORNERS:
            d = devices_by_corner[corner]
            s21 = design.s21_db(freq_hz, d, values)
            deck_f, deck_s21, _, _ = design.deck_s21_db(d, values)
            rows.append([name, corner, f"{design.band_min_db(freq_hz, s21, design.BAND_HZ):.2f}",
                         f"{design.band_min_db(deck_f, deck_s21, design.BAND_HZ):.2f}",
                         f"{design.band_min_db(freq_hz, s21, design.STRETCH_BAND_HZ):.2f}",
                         f"{design.band_min_db(deck_f, deck_s21, design.STRETCH_BAND_HZ):.2f}"])
            if corner in ("tt", "ss"):
                style = "-" if name == "proposed" else "--"
                curves[f"{name}, {corner}, equations"] = (freq_hz, s21, style)
    plot_s21(plot_path, curves)
    return ["## Gain estimate at the chosen bias", "",
            "|S21| in a 50 ohm system from the equations (lossy lines, wt case), with the input's mismatch between "
            "50 ohm and the input gate line's image impedance, and an ideal lossless combiner at the output. Beside "
            "it the same lines in the ideal-element deck of the whole circuit. Each spiral is taken at Q "
            f"{design.Q_AT_10_GHZ:.0f} at 10 GHz, a series R held over the band, until the spiral model exists. "
            "The gm at each corner is the one that the mirrors set at the chosen reference current.", "",
            table(["line values", "corner", "least S21 3-15 GHz, equations, dB", "same, deck, dB",
                   "least S21 3-22 GHz, equations, dB", "same, deck, dB"], rows), "",
            "These estimates leave out the drain chokes (3.5 nH in the paper, about 66 ohm at 3 GHz beside each idle "
            "termination and at the dual-feed drain), the DC blocks, the combiner's own loss and match, the "
            "spirals' own capacitance and their loss rising with frequency, and all wiring. They are an upper "
            "bound: the schematic's S21 will be lower, most of all at the band's low edge, and S22 is not estimated "
            "here at all.", "",
            f"![|S21| from the equations, typical and slow corners]({plot_name})", ""]


# one of two equal dual-feed devices at half its fingers: the summed drain current at 3/4
DF_HALVED_GAIN = (1 + 0.5) / 2


def section_faults(devices, proposed, choice):
    progress("fault predictions")
    freq_hz = np.array([15e9])
    clean_s21 = design.s21_db(freq_hz, devices, proposed)[0]
    clean_fc = design.cutoff_rows(devices, proposed)[2]["fc_hz"]
    at_vdd = device.device_figures("df", device.VDD_V, device.VDD_V, "tt")
    shorted_s21, shorted_fc = design.cc_shorted(devices, at_vdd, proposed, freq_hz)
    faults = device.df_gate_at_vdd(CORNERS)
    power_rows = []
    for corner in CORNERS:
        split = choice.splits[corner]
        as_power_w = device.VDD_V * sum(split.as_mirror.i_out_a)
        total_w = as_power_w + faults[corner].power_both_w + split.reference_power_w
        power_rows.append([corner, f"{faults[corner].id_a * 1e3:.2f}", f"{faults[corner].power_both_w * 1e3:.1f}",
                           f"{total_w * 1e3:.1f}", f"{faults[corner].gm_s * 1e3:.1f}"])
    gain_db, phase_deg, _, _, _ = design.lint_scaled_imbalance(devices, proposed)
    estimate_deg = design.lint_scaled_phase_estimate_deg(devices, proposed)
    return ["## Fault predictions", "",
            "What each planted fault should do, worked out before it is planted, at the typical corner with the "
            "proposed line values.", "",
            "C_C shorted (both dual-feed series capacitors replaced by wires): each dual-feed gate takes the DC level "
            "of the line that drives it, VDD through the active-split chokes, so each dual-feed device runs at "
            "VGS 1.2 V.", "",
            table(["figure", "clean", "C_C shorted"],
                  [["dual-feed gate DC voltage, V", f"{choice.splits['tt'].df_mirror.vgs_v:.3f}", f"{device.VDD_V:.3f}"],
                   ["dual-feed gate line cut-off, GHz", ghz(clean_fc), ghz(shorted_fc)],
                   ["S21 at 15 GHz from the equations, dB", f"{clean_s21:.2f}", f"{shorted_s21[0]:.2f}"]]), "",
            table(["corner", "Id per df device, mA", "both df devices, mW", "block total, mW", "gm df, mS"],
                  power_rows), "",
            "So the short lowers the gate line's cut-off but raises gm with the bias: S21 at 15 GHz rises, and an "
            "entry that expects S21 under 8 dB at the upper band edge should miss. The power row should catch the "
            "fault at every corner: the block draws well over 45 mW.", "",
            "One Lint of the right-hand split drain line scaled by 1.5 (the inductor between its two taps), from "
            "the ideal-element deck of the whole circuit with the proposed lossy lines:", "",
            table(["figure over 3-15 GHz", "prediction"],
                  [["worst gain difference V(ASL)/V(ASR), dB", f"{gain_db:+.2f}"],
                   ["worst phase difference V(ASL)/V(ASR), deg", f"{phase_deg:+.2f}"],
                   ["phase that the scaled section alone adds at 15 GHz, deg", f"{estimate_deg:.2f}"]]), "",
            "The dual-feed gate line carries each side's wave on to the other side's node, which evens the two "
            "nodes: the phase difference between ASL and ASR is about half of what the scaled section alone adds. "
            "Both differences grow with frequency and are worst at the 15 GHz edge. Against "
            "limits of 0.5 dB and 5 deg at mean + 3 sigma, both entries sit near or under their limits before "
            "mismatch adds its spread: either may miss.", "",
            "One dual-feed device at 7 fingers of its 14: the dual-feed stage's output is the sum of its two "
            "devices' currents, so with one device at half its gm the voltage gain falls to (1 + 1/2)/2 of its "
            f"value, {20 * math.log10(DF_HALVED_GAIN):.2f} dB across the band, a little less where the lighter "
            "gate line's cut-off helps at the upper edge. An entry that expects S21 under 8 dB catches the fault "
            "at every corner where the clean block's least S21 stands under "
            f"{8 - 20 * math.log10(DF_HALVED_GAIN):.2f} dB, and misses where it stands over.", "",
            "### On the block re-centred at both substrate bounds", "",
            "Written before the faults ran on the re-centred block (line spirals drawn 10 % over the lines' "
            "inductance, chokes at 3.0 nH), whose least S21 over the five corners is 9.37 dB on the derived "
            "substrate network (`python3 docs/asdfda/study.py`, the schematic's row). The equations above do not "
            "see the spirals' realisation, so their figures stand; the runs of the two earlier designs weigh "
            "with them.", "",
            table(["entry", "prediction", "why"],
                  [["cc_shorted_s21", "misses", "S21 rises with the dual-feed bias; it rose in both earlier runs"],
                   ["cc_shorted_power", "catches", "the block draws well over 45 mW"],
                   ["lint_scaled_amp", "catches", "0.96 and 0.86 dB at mean + 3 sigma in the two earlier runs"],
                   ["lint_scaled_phase", "misses", "2.8 and 2.94 deg in the two earlier runs, under 5 deg"],
                   ["df_halved_s21", "misses",
                    "the equations' -2.50 dB would catch it under 10.50 dB, but the earlier runs lost 0.6 and "
                    "0.71 dB only; 1.37 dB of margin is more than that"]]), ""]


def write(out_path):
    root = Path(__file__).resolve().parents[2]
    out_path = Path(out_path)
    plot_folder = out_path.parent / "analysis"
    plot_folder.mkdir(parents=True, exist_ok=True)
    commit = commit_name(root)
    progress("bias choice over five corners")
    choice = device.choose_bias()
    body = []
    body += section_equations()
    plot_cases(plot_folder / "cases.png")
    body += section_lossless("analysis/cases.png")
    body += section_tracking_table()
    power = section_power(choice)
    device_lines, figures = section_devices(choice)
    body += device_lines + power
    devices_by_corner = {corner: design.devices_from(figures[("as", corner)], figures[("df", corner)])
                         for corner in CORNERS}
    proposed = design.propose(devices_by_corner["tt"])
    body += section_cutoffs(devices_by_corner["tt"], proposed)
    body += section_gain(devices_by_corner, proposed, "analysis/s21.png", plot_folder / "s21.png")
    body += section_faults(devices_by_corner["tt"], proposed, choice)
    head = [f"Generated by `{COMMAND}` (`python3 -m odeline.analysis.report {out_path.as_posix()}`) at commit "
            f"{commit}. Edit `odeline/analysis/report.py`, not this file.", "",
            "# AS-DFDA analysis", "",
            "You size the active-split dual-feed distributed amplifier from this report before it is drawn: two "
            "active-split sections (mirrored device pairs on one input gate line, feeding a left and a right split "
            "drain line with idle terminations) drive the two ends of a dual-feed gate line with two devices, whose "
            "drain line is combined at both ends into the output. It recomputes the reference paper's gain "
            "equations and lossless comparisons, checks them against a second simulation, reads the kit's devices "
            "at their bias, sets the power split, proposes line values and predicts each planted fault.", "",
            "Reference: \"Fully Integrated Efficient and Wideband Distributed Amplifier Employing Dual-Feed Output "
            "Stage With Active Input Split-Stage in 0.13 um CMOS\", section II (analysis) and section III (Table 1).",
            ""]
    tail = ["## What was run and what was not", "",
            f"Run: `{COMMAND}` at commit {commit}, ngspice with the kit's typical, slow and fast MOS corners (the "
            "power split also at the two crossed ones), 27 C, one thread per run. Not run here: mismatch, the "
            "schematic of the amplifier, the spiral model, any layout. `tests/test_block_tracking.py` compares the "
            "equations with the schematic's S21; its miss stays open in `signoff/pending` (analysis:tracking).", ""]
    out_path.write_text("\n".join(head + body + tail))
    progress(f"wrote {out_path}")


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m odeline.analysis.report OUT.md", file=sys.stderr)
        return 2
    write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
