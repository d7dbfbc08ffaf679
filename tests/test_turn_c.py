"""C between the rings of the symmetric winding"""
import math
import shutil

import numpy as np
import pytest

from odeline.models import field_c, inductor, turn_c

CHOKE = (4.0, 2.1, 94.0, 4)
FIELD_AGREEMENT = 0.20
TABLE_AGREEMENT = 0.01


def test_neighbouring_rings_differ_as_the_winding_says():
    for turns in (2, 3, 4, 5):
        shares = turn_c.ring_potentials(turns)
        differences = [abs(a - b) for a, b in zip(shares, shares[1:])]
        print(f"turn c: {turns} turns, ring potentials {[round(x, 4) for x in shares]}")
        assert differences == pytest.approx([(turns - j) / turns for j in range(1, turns)])
        assert turn_c.winding_weights(turns) == pytest.approx([x * x for x in differences])


def test_four_turn_weight_against_two_turn_weight():
    """Two turns: the winding and a turn share agree; four: the winding weighs 0.875 against 0.1875."""
    assert sum(turn_c.winding_weights(2)) == pytest.approx(sum(turn_c.turn_share_weights(2)))
    ratio = sum(turn_c.winding_weights(4)) / sum(turn_c.turn_share_weights(4))
    print(f"turn c: four-turn winding over turn-share weight {ratio:.3f}")
    assert ratio == pytest.approx(0.875 / 0.1875)


def test_reversed_ring_order_is_caught():
    """The outermost gap is the longest and carries the largest share: the choke's C by hand, gap by gap,
    and the same sum with the shares reversed."""
    perimeter = inductor.OCTAGON_PERIMETER_PER_WIDTH
    w_um, s_um, d_um, turns = CHOKE
    per_m = turn_c.c_per_m(w_um, s_um, turns)
    pitch_um = w_um + s_um
    # gaps from the outside: between rings 1-2, 2-3, 3-4, at 3/4, 2/4 and 1/4 of the voltage
    gaps_um = [perimeter * (d_um + w_um + pitch_um + 2 * k * pitch_um) for k in (2, 1, 0)]
    by_hand_f = per_m * 1e-6 * (0.75 ** 2 * gaps_um[0] + 0.5 ** 2 * gaps_um[1] + 0.25 ** 2 * gaps_um[2])
    right = turn_c.between_f(*CHOKE, perimeter)
    reversed_f = turn_c.between_f(*CHOKE, perimeter, weights=lambda count: turn_c.winding_weights(count)[::-1])
    print(f"turn c: choke {right * 1e15:.2f} fF, by hand {by_hand_f * 1e15:.2f} fF, rings reversed "
          f"{reversed_f * 1e15:.2f} fF")
    assert right == pytest.approx(by_hand_f, rel=1e-12, abs=0)
    assert abs(reversed_f / by_hand_f - 1) > 0.05


def test_weighting_against_a_field_solve_of_the_rings_at_their_potentials():
    """Four rings held at their winding potentials: the C between them that stores the solve's energy,
    per length, against the model's fitted neighbour C with its winding weights. A turn-share weighting
    falls outside the same tolerance."""
    w_um, s_um, _, turns = CHOKE
    maxwell = field_c.solve(field_c.kit_section(), w_um, s_um, turns=turns).maxwell_f_per_m
    volts = np.array(turn_c.ring_potentials(turns))
    # keep the energy between the rings: the C to ground is the model's shunt
    energy = 0.5 * sum(-maxwell[i, j] * (volts[i] - volts[j]) ** 2
                       for i in range(turns) for j in range(i + 1, turns))
    field_f_per_m = 2 * energy
    model_f_per_m = turn_c.c_per_m(w_um, s_um, turns) * sum(turn_c.winding_weights(turns))
    share_f_per_m = turn_c.c_per_m(w_um, s_um, turns) * sum(turn_c.turn_share_weights(turns))
    print(f"turn c: rings at their potentials {field_f_per_m * 1e12:.2f} pF/m, model {model_f_per_m * 1e12:.2f}, "
          f"turn-share weighting {share_f_per_m * 1e12:.2f}")
    assert abs(model_f_per_m / field_f_per_m - 1) <= FIELD_AGREEMENT
    assert abs(share_f_per_m / field_f_per_m - 1) > FIELD_AGREEMENT


def test_table_against_a_fresh_solve():
    w_um, s_um, turns = 5.0, 2.7, 3
    rows = {(w, s, n, pair): value for w, s, n, pair, value in turn_c.read_table()}
    fresh = turn_c.solve(w_um, s_um, turns)
    for pair, value in enumerate(fresh, start=1):
        assert rows[(w_um, s_um, turns, pair)] == pytest.approx(value, rel=TABLE_AGREEMENT, abs=0)


def test_fit_holds_its_table():
    found = turn_c.fit()
    print(f"turn c: fit worst residual {100 * found.worst_residual:.2f} % over {found.points} pairs")
    assert found.worst_residual < 0.05
    for w_um, s_um, turns, _, value in turn_c.read_table():
        assert turn_c.c_per_m(w_um, s_um, turns) == pytest.approx(value, rel=found.worst_residual + 1e-9, abs=0)


@pytest.mark.parametrize("size, limit", [((2.9, 2.1, 3), "w 2.9"), ((8.1, 2.1, 3), "w 8.1"),
                                         ((4.0, 2.0, 3), "s 2"), ((4.0, 3.1, 3), "s 3.1"),
                                         ((4.0, 2.1, 6), "turns 6"), ((4.0, 2.1, 1), "turns 1")])
def test_size_outside_the_grid_is_refused(size, limit):
    with pytest.raises(turn_c.TurnCError, match=limit):
        turn_c.c_per_m(*size)


def test_c_grows_with_turns_and_falls_with_spacing():
    perimeter = inductor.OCTAGON_PERIMETER_PER_WIDTH
    three, four = (turn_c.between_f(4.0, 2.1, 94.0, turns, perimeter) for turns in (3, 4))
    near, far = (turn_c.c_per_m(4.0, s_um) for s_um in (2.1, 3.0))
    assert four > three and not three > four
    assert near > far and not far > near
    assert turn_c.between_f(4.0, 2.1, 94.0, 1, perimeter) == 0.0


@pytest.mark.parametrize("change, message", [
    (lambda lines: lines[1:], "line 1"),
    (lambda lines: [lines[0], "w,s"] + lines[2:], "line 2"),
    (lambda lines: lines[:5] + ["4,2.1,3,1,abc"] + lines[6:], "line 6"),
    (lambda lines: lines[:5] + ["4,2.1,3"] + lines[6:], "line 6"),
    (lambda lines: lines[:-1], "not the grid's"),
])
def test_garbled_table_fails(tmp_path, change, message):
    path = tmp_path / "turn_c_grid.csv"
    shutil.copy(turn_c.TABLE, path)
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")
    with pytest.raises(turn_c.TurnCError, match=message) as caught:
        turn_c.fit(path)
    assert str(path) in str(caught.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(turn_c.TurnCError, match="missing"):
        turn_c.read_table(tmp_path / "none.csv")


def test_model_and_library_agree_on_the_c_between(tmp_path):
    """The .lib's closed form of the ring C equals the Python sum over the gaps."""
    spiral = inductor.Spiral(*CHOKE)
    n = spiral.turns
    pitch = spiral.w_um + spiral.s_um
    sum2, sum3 = (n - 1) * n * (2 * n - 1) / 6, ((n - 1) * n / 2) ** 2
    closed_um = inductor.OCTAGON_PERIMETER_PER_WIDTH * ((spiral.d_um + spiral.w_um - pitch) * sum2
                                                        + 2 * pitch * sum3) / n ** 2
    closed_f = turn_c.c_per_m(spiral.w_um, spiral.s_um, n) * closed_um * 1e-6
    assert closed_f == pytest.approx(spiral.turn_c_f(), rel=1e-12, abs=0)
    assert math.isfinite(closed_f)
