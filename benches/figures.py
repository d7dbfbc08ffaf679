"""Post script of the benches"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))  # the repo's odeline, installed or not

from odeline.currents import imbalance_pct, layout_error_pct, single_point  # noqa: E402
from odeline.rf import cmim as cmim_figures  # noqa: E402
from odeline.rf import noise, p1db, rterm, sparams, split  # noqa: E402
from odeline.rf.ft import FtError, ft_hz, ft_ratio_min  # noqa: E402
from odeline.rf.inductance import impedance_ohm, l_h_and_q, point, self_resonance_hz  # noqa: E402
from odeline.worst import greatest  # noqa: E402
from odeline.wrdata import read_wrdata, read_wrdata_real  # noqa: E402


def _h21(vectors, drain, gate):
    return [i_d / i_g if i_g != 0 else math.nan for i_d, i_g in zip(vectors[f"i({drain})"], vectors[f"i({gate})"])]


# mos: cell -> (tag for the printed names, drain and gate sources of the drawn cell, of the bare device,
# then of the same transistor finger by finger without wiring)
MOS_CELLS = {
    "nmos_f10_w1p25_l0p13_m3": ("f10", "vdf10", "vgf10", "vdb10", "vgb10", "vdw10", "vgw10"),
    "nmos_f14_w1p25_l0p13_m3": ("f14", "vdf14", "vgf14", "vdb14", "vgb14", "vdw14", "vgw14"),
}
MOS_FILE = "mos_ac.txt"


def mos(folder):
    """fT of each drawn cell, its bare device and its fingers without wiring, from h21 = i(drain)/i(gate).

    ft_ratio_min is drawn over bare (the row mos_ft_ratio_min); ft_wiring_ratio_min, drawn over
    finger by finger, is the wiring's cost alone and is informational.
    """
    names = [f"i({source})" for _, *sources in MOS_CELLS.values() for source in sources]
    freq_hz, vectors = read_wrdata(Path(folder) / MOS_FILE, names)
    figures, pairs, wiring_pairs = [], {}, {}
    for cell, (tag, drain_drawn, gate_drawn, drain_bare, gate_bare, drain_fingers, gate_fingers) in MOS_CELLS.items():
        try:
            ft_drawn_hz = ft_hz(freq_hz, _h21(vectors, drain_drawn, gate_drawn))
            ft_bare_hz = ft_hz(freq_hz, _h21(vectors, drain_bare, gate_bare))
            ft_fingers_hz = ft_hz(freq_hz, _h21(vectors, drain_fingers, gate_fingers))
        except FtError as error:
            raise FtError(f"{cell}: {error}") from None
        pairs[cell] = (ft_drawn_hz, ft_bare_hz)
        wiring_pairs[cell] = (ft_drawn_hz, ft_fingers_hz)
        figures += [(f"ft_{tag}_drawn_ghz", ft_drawn_hz / 1e9), (f"ft_{tag}_bare_ghz", ft_bare_hz / 1e9),
                    (f"ft_{tag}_ratio", ft_drawn_hz / ft_bare_hz),
                    (f"ft_{tag}_fingers_ghz", ft_fingers_hz / 1e9),
                    (f"ft_{tag}_wiring_ratio", ft_drawn_hz / ft_fingers_hz)]
    ratio, cell = ft_ratio_min(pairs)
    wiring_ratio, wiring_cell = ft_ratio_min(wiring_pairs)
    figures += [("ft_ratio_min", ratio), ("ft_wiring_ratio_min", wiring_ratio)]
    return figures, f"least fT ratio from {cell}; least wiring ratio from {wiring_cell}"


PAIR_FILE = "pair_dc.txt"


def pair(folder):
    """Both drain currents of the mirrored pair and their imbalance (the row pair_id_imbalance_pct)."""
    path = Path(folder) / PAIR_FILE
    point = single_point(*read_wrdata_real(path, "v-sweep", ["i(vdl)", "i(vdr)"]), path)
    left_a, right_a = point["i(vdl)"], point["i(vdr)"]
    figures = [("id_left_ma", abs(left_a) * 1e3), ("id_right_ma", abs(right_a) * 1e3),
               ("id_imbalance_pct", imbalance_pct(left_a, right_a))]
    return figures, "pair_nmos_f10_w1p25_l0p13_m3 at VGS 0.8 V, VDS 1.2 V"


# mirror: tag -> (output source of the drawn mirror, of the same mirror of bare devices)
MIRROR_OUTPUTS = {
    "as": ("vout_as", "vout_as_bare"),
    "df": ("vout_df", "vout_df_bare"),
}
MIRROR_FILE = "mirror_dc.txt"


def mirror(folder):
    """Output current of each drawn mirror and of its bare twin; the greatest error is the row's figure."""
    path = Path(folder) / MIRROR_FILE
    names = [f"i({source})" for pair_of_sources in MIRROR_OUTPUTS.values() for source in pair_of_sources]
    point = single_point(*read_wrdata_real(path, "i-sweep", names), path)
    figures, errors = [], {}
    for tag, (drawn, bare) in MIRROR_OUTPUTS.items():
        drawn_a, bare_a = point[f"i({drawn})"], point[f"i({bare})"]
        errors[tag] = layout_error_pct(drawn_a, bare_a)
        figures += [(f"i_out_{tag}_drawn_ma", abs(drawn_a) * 1e3), (f"i_out_{tag}_bare_ma", abs(bare_a) * 1e3),
                    (f"layout_error_{tag}_pct", errors[tag])]
    worst_pct, worst_tag = greatest(errors)
    figures.append(("layout_error_pct", worst_pct))
    return figures, f"greatest layout error from the {worst_tag} mirror"


# ind: tag -> driving source of each spiral cell
IND_SOURCES = {"lg": "vlg", "lint": "vlint", "ld": "vld", "choke": "vchoke", "half": "vhalf", "ld_end": "vldend",
               "half_choke": "vhalfchoke"}
IND_POINTS_GHZ = (1, 5, 10, 20)
IND_FILE = "ind_ac.txt"


def ind(folder):
    """L and Q of each spiral at 1, 5, 10 and 20 GHz and its self-resonance (no row: for the datasheet)."""
    freq_hz, vectors = read_wrdata(Path(folder) / IND_FILE, [f"i({source})" for source in IND_SOURCES.values()])
    figures, inductive = [], []
    for tag, source in IND_SOURCES.items():
        z_ohm = [impedance_ohm(current) for current in vectors[f"i({source})"]]
        srf_hz = self_resonance_hz(freq_hz, z_ohm)
        for ghz in IND_POINTS_GHZ:
            index = point(freq_hz, ghz * 1e9)
            if srf_hz is not None and ghz * 1e9 >= srf_hz:
                continue
            l_h, q = l_h_and_q(freq_hz[index], z_ohm[index])
            figures += [(f"l_{tag}_{ghz}ghz_nh", l_h * 1e9), (f"q_{tag}_{ghz}ghz", q)]
        if srf_hz is None:
            figures.append((f"srf_{tag}_above_ghz", freq_hz[-1] / 1e9))
        else:
            figures.append((f"srf_{tag}_ghz", srf_hz / 1e9))
        if srf_hz is None or srf_hz > 22e9:
            inductive.append(tag)
    return figures, f"inductive from 1 to 22 GHz: {', '.join(inductive) or 'none'}"


BENCHES = {"mos": mos, "pair": pair, "mirror": mirror, "cmim": cmim_figures.figures,
           "rterm": rterm.figures, "ind": ind, "sp": sparams.figures, "split": split.figures,
           "noise": noise.figures, "p1db": p1db.figures}


# exit non-zero on a missing or garbled file, printing no figure in its place
def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: python3 benches/figures.py {{{'|'.join(BENCHES)}}}", file=sys.stderr)
        return 2
    bench, folder = argv[1], os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures, note = BENCHES[bench](folder)
    except (OSError, ValueError) as error:  # every figure error is a ValueError
        print(f"Error: figures.py {bench}: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    print(note)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
