# The array's vector sequence and the tables built from it

import pytest

from jolatch import array_vectors as av
from jolatch.arcs import CELL_ARCS

ARRAY_ARCS = CELL_ARCS["jl_array4x8"]


def address(levels):
    return levels["RA[0]"] | levels["RA[1]"] << 1


def test_sequence_passes_its_own_check():
    steps = av.vectors()
    changes = av.check(steps)
    kinds = {}
    for change in changes:
        kinds[change.kind()] = kinds.get(change.kind(), 0) + 1
    print(f"{len(steps)} steps, measured changes by kind {kinds}")
    assert kinds["read"] == 16 and kinds["idle"] == 4


def test_each_address_bit_moves_alone():
    for change in av.replay(av.vectors()):
        moved = [pin for pin in change.moved if pin.startswith("RA")]
        if moved:
            print(change.step, change.moved)
            assert len(change.moved) == 1


def test_every_characterised_state_is_in_the_sequence():
    changes = av.replay(av.vectors())
    seen = {(change.moved[0] if change.kind() != "through" else "WD[0]", change.before[change.moved[0]],
             tuple(sorted(change.before.items())), change.words)
            for change in changes if change.kind() != "other"}
    checked = 0
    for arc in ARRAY_ARCS.arcs:
        if arc.runs_with >= 0:
            continue
        for scenario in arc.scenarios:
            levels = dict(scenario.held, **{pin: scenario.related_start for pin in ARRAY_ARCS.inputs
                                            if pin not in scenario.held})
            words = tuple(sum(scenario.stored[f"xbit{b}_xword{w}_x"] << b for b in range(8)) for w in range(4))
            assert (arc.related, scenario.related_start, tuple(sorted(levels.items())), words) in seen, arc.related
            checked += 1
    for idle in ARRAY_ARCS.idle:
        for scenario in idle.scenarios:
            words = tuple(sum(scenario.stored[f"xbit{b}_xword{w}_x"] << b for b in range(8)) for w in range(4))
            levels = dict(scenario.held, **{idle.pin: scenario.related_start})
            assert (idle.pin, scenario.related_start, tuple(sorted(levels.items())), words) in seen
            checked += 1
    print(f"{checked} characterised states found in the sequence")
    assert checked == 16 + 8 + 2 + 8 + 4


def test_every_read_of_the_sequence_is_characterised():
    changes = [change for change in av.replay(av.vectors()) if change.kind() == "read"]
    tables = {(s.related_start, tuple(sorted(s.held.items())), tuple(sorted(s.stored.items())))
              for arc in ARRAY_ARCS.arcs[:16:8] for s in arc.scenarios}
    for change in changes:
        pin = change.moved[0]
        held = tuple(sorted((p, level) for p, level in change.before.items() if p != pin))
        assert any(start == change.before[pin] and h == held for start, h, _stored in tables)
    print(f"{len(changes)} reads, each a characterised state")


def test_missing_read_state_fails():
    steps = av.vectors()
    first = next(number for number, step in enumerate(steps) if step == "RA[1]=1")
    broken = steps[:first] + steps[first + 1:]
    with pytest.raises(av.VectorsError):
        av.check(broken)


def test_moving_both_address_bits_fails():
    steps = av.vectors()
    first = next(number for number, step in enumerate(steps) if step == "RA[0]=1")
    broken = steps[:first] + ["RA[0]=1 RA[1]=1"] + steps[first + 2:]
    with pytest.raises(av.VectorsError, match="together|read at"):
        av.check(broken)


def test_missing_idle_stretch_fails():
    steps = av.vectors()[:-4]
    with pytest.raises(av.VectorsError, match="idle"):
        av.check(steps)


def test_missing_select_edge_fails():
    steps = av.vectors()
    first = next(number for number, step in enumerate(steps) if step == "WSEL[3]=1")
    # An unjudged step before the select's edge leaves that edge unmeasured
    broken = steps[:first - 1] + ["? " + steps[first - 1]] + steps[first:]
    with pytest.raises(av.VectorsError, match="WSEL never moves Q"):
        av.check(broken)


@pytest.mark.parametrize("step, message", [
    ("RA[2]=1", "garbled"), ("RA[0]=2", "garbled"), ("RA[0]", "garbled"),
    ("WSEL[0]=1 WSEL[1]=1", "two words"),
])
def test_garbled_step_fails(step, message):
    with pytest.raises(av.VectorsError, match=message):
        av.check(av.vectors()[:10] + [step])


def test_an_unjudged_step_hides_the_change_after_it():
    changes = av.replay(["? WPH=1 WSEL[0]=1", "? WSEL[0]=0", "WD[0]=1", "WSEL[0]=1", "WD[0]=0"])
    print([(change.step, change.moved) for change in changes])
    assert [change.step for change in changes] == [3, 4]


def test_cell_table_holds_the_sequence():
    text = av.cell_text()
    assert text.count('\n  "') == len(av.vectors())
    assert "jolatch.arcs builds them from it" in text
