# Bit-slice generator

import klayout.db as db
import pytest

from jolatch.cells import ParameterError
from jolatch.slice import M3_TRACKS, WORD_SIZES, _assign_tracks, draw_slice, plan_slice


@pytest.mark.parametrize("words", WORD_SIZES)
def test_slice_draws_for_every_size(words):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(f"jl_slice{words}")
    info = draw_slice(layout, top, words)
    plan = info["plan"]
    latches = [part for part in plan.parts if part.cell == "jl_tglatchr_1"]
    selectors = [part for part in plan.parts if part.cell == "jl_tgsel_1"]
    print(f"{words} words: {info['width']} um, {len(plan.parts)} parts")
    assert len(latches) == words and len(selectors) == words - 1
    assert round(info["width"] / 0.48, 6) == round(info["width"] / 0.48)


def test_shared_parts_sit_at_the_same_x():
    # The output inverters close every slice, so they are the one part that moves with N
    placed = {words: {part.name: part.x for part in plan_slice(words).parts
                      if not part.name.startswith("xout")} for words in WORD_SIZES}
    for small, large in zip(WORD_SIZES, WORD_SIZES[1:]):
        shared = set(placed[small]) & set(placed[large])
        moved = [name for name in shared if placed[small][name] != placed[large][name]]
        print(f"{small} and {large} words share {len(shared)} parts")
        assert shared and not moved, moved


@pytest.mark.parametrize("words", WORD_SIZES)
def test_q_has_an_odd_count_of_inversions_after_qn(words):
    plan = plan_slice(words)
    inverters = [part for part in plan.parts if part.cell.endswith(("_rest", "_out"))]
    path = [part.name for part in inverters if part.name.startswith("xout")]
    restorers_on_path = (int(round(__import__("math").log2(words))) - 1) // 2
    print(f"{words} words: {restorers_on_path} restorers and {len(path)} output inverters on the path")
    assert (restorers_on_path + len(path)) % 2 == 1


@pytest.mark.parametrize("words", [0, 1, 3, 6, 64, 2.0])
def test_bad_word_count_stops(words):
    with pytest.raises(ParameterError, match="not a power of two from 2 to 32"):
        plan_slice(words)


def test_tracks_keep_overlapping_nets_apart_in_either_order():
    spans = [(0.0, 5.0, "a"), (4.0, 9.0, "b"), (9.8, 12.0, "c")]
    for order in (spans, list(reversed(spans))):
        tracks = _assign_tracks(order)
        print(tracks)
        assert tracks["a"] != tracks["b"]
        assert tracks["c"] == M3_TRACKS[0]


def test_tracks_run_out():
    spans = [(0.0, 10.0, f"n{index}") for index in range(len(M3_TRACKS) + 1)]
    with pytest.raises(ParameterError, match="no Metal3 track is free"):
        _assign_tracks(spans)


def instance_lines(text):
    return sorted(line.split()[0] + " " + " ".join(line.split()[1:]) for line in text.splitlines()
                  if line[:1].lower() == "x" and not line.startswith("XM"))


def test_hand_schematic_equals_the_generated_one():
    from pathlib import Path
    from jolatch.slice import slice_schematic
    hand = Path(__file__).resolve().parents[1].joinpath("cells", "jl_slice4.spice").read_text()
    hand = hand.replace("\n+ ", " ")
    generated = instance_lines(slice_schematic(4))
    print("\n".join(generated))
    assert instance_lines(hand) == generated


@pytest.mark.parametrize("words", WORD_SIZES)
def test_slice_benches_store_both_levels(words):
    from jolatch.slice_bench import stored_bit
    bits = [stored_bit(word) for word in range(words)]
    print(f"{words} words store {bits}")
    assert 0 in bits and 1 in bits
