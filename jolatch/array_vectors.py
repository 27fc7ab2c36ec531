# Logic vectors of the array

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

WORDS, BITS = 4, 8
FULL = (1 << BITS) - 1
INPUTS = (*(f"WD[{b}]" for b in range(BITS)), *(f"WSEL[{w}]" for w in range(WORDS)), "WPH", "RA[0]", "RA[1]")

# Words read at every address move. In the first each neighbouring bit and the other pair of words
# switch the other way, the slowest RA[0] reads; in the second every bit switches the same way, the
# slowest RA[1] reads (python3 -m jolatch.read_states).
READS = ((0x55, 0xAA, 0xAA, 0x55), (0x00, 0xFF, 0xFF, 0x00))
# Addresses of each read stretch: round the Gray cycle and back, so each bit moves alone, both ways
GRAY_WALK = (0, 1, 3, 2, 0, 2, 3, 1, 0)
IDLE = 0x00
# Word whose WPH edges open it with each level stored
WPH_WORD = 2


class VectorsError(RuntimeError):
    """A sequence that cannot be replayed, or that misses a state at which the array is characterised."""


@dataclass(frozen=True)
class Change:
    """One step of the sequence that signoff measures: the step before it is judged."""

    step: int
    moved: tuple
    before: dict
    after: dict
    words: tuple           # contents before the step, a byte each
    q_before: int
    q_after: int

    @property
    def switching(self):
        return self.q_before ^ self.q_after

    def kind(self):
        """read, idle, through, opening or other."""
        moved = set(self.moved)
        if len(moved) == 1 and moved <= {"RA[0]", "RA[1]"}:
            if self.switching == 0:
                return "idle" if len(set(self.words)) == 1 else "other"
            return "read" if self.switching == FULL else "other"
        if moved == {f"WD[{b}]" for b in range(BITS)} and self.switching == FULL:
            return "through"
        if len(moved) == 1 and (moved <= {"WPH"} or next(iter(moved)).startswith("WSEL")):
            pin = next(iter(moved))
            if self.after[pin] == 1 and self.switching == FULL:
                return "opening"
        return "other"


def _byte(prefix, value):
    return " ".join(f"{prefix}[{bit}]={(value >> bit) & 1}" for bit in range(BITS))


def _address(word):
    return f"RA[0]={word & 1} RA[1]={word >> 1 & 1}"


def _moves(walk):
    """One step for each address move of a walk."""
    steps = []
    for old, new in zip(walk, walk[1:]):
        bit = (old ^ new).bit_length() - 1
        steps.append(f"RA[{bit}]={(new >> bit) & 1}")
    return steps


def _fill(words):
    """Unjudged writes of every word with WPH high, words of one byte written back to back."""
    steps, byte, previous = [], None, None
    for word in sorted(range(WORDS), key=lambda w: (words[w], w)):
        data = "" if words[word] == byte else _byte("WD", words[word]) + " "
        if previous is None:
            steps.append(f"? WPH=1 {data}WSEL[{word}]=1")
        elif data:
            steps += [f"? WSEL[{previous}]=0", f"? {data}WSEL[{word}]=1"]
        else:
            steps.append(f"? WSEL[{previous}]=0 WSEL[{word}]=1")
        byte, previous = words[word], word
    steps.append(f"? WSEL[{previous}]=0")
    return steps


def _read(words):
    """Fill the words, close the write with WD low, and read round the Gray walk. The last read is
    not judged, so that the write after it is not measured."""
    steps = _fill(words) + [f"WPH=0 {_byte('WD', 0)}"] + _moves(GRAY_WALK)
    steps[-1] = "? " + steps[-1]
    return steps


def _write(word, held):
    """Open one addressed word by WSEL while it holds each level, and move WD both ways while it is
    open; held is the byte it holds, and WD starts at the other."""
    other = FULL ^ held
    return [f"WSEL[{word}]=1", _byte("WD", held), _byte("WD", other), f"WSEL[{word}]=0",
            _byte("WD", held), f"WSEL[{word}]=1", f"? WSEL[{word}]=0"]


def vectors():
    """Both read stretches, every word opened by WSEL both ways, WPH both ways, then the idle stretch."""
    steps = []
    for words in READS:
        steps += _read(words)

    # Open each word of the last reads by its select, moving the address in Gray order between them
    words = list(READS[-1])
    steps.append(f"WPH=1 {_byte('WD', FULL ^ words[0])}")
    order = (0, 1, 3, 2)
    for place, word in enumerate(order):
        if place:
            steps.append(_moves((order[place - 1], word))[0])
            if words[word] == words[order[place - 1]]:
                steps.append(_byte("WD", FULL ^ words[word]))
        steps += _write(word, words[word])
    steps[-1] = steps[-1].removeprefix("? ")

    # Open one word by WPH with each level stored
    held = words[WPH_WORD]
    steps += ["WPH=0", f"{_byte('WD', FULL ^ held)} WSEL[{WPH_WORD}]=1", "WPH=1", "WPH=0", _byte("WD", held), "? WPH=1"]

    # Store one byte in every word through the open one, and move each address bit both ways
    steps.append(f"? {_byte('WD', IDLE)}")
    previous = WPH_WORD
    for word in range(WORDS):
        if word != WPH_WORD and words[word] != IDLE:
            steps.append(f"? WSEL[{previous}]=0 WSEL[{word}]=1")
            previous = word
    steps.append(f"WSEL[{previous}]=0 WPH=0")
    steps += _moves((WPH_WORD, WPH_WORD ^ 1, WPH_WORD ^ 3, WPH_WORD ^ 2, WPH_WORD))
    return steps


def parse(step, levels):
    """Levels after one step, and whether it is judged."""
    judged = not step.startswith("?")
    after = dict(levels)
    for word in step.lstrip("?").split():
        pin, _, level = word.partition("=")
        if pin not in after or level not in ("0", "1"):
            raise VectorsError(f"garbled step {step!r}: {word!r}")
        after[pin] = int(level)
    if sum(after[f"WSEL[{w}]"] for w in range(WORDS)) > 1:
        raise VectorsError(f"step {step!r} selects two words")
    return after, judged


def replay(steps):
    """Every change that signoff measures: a step whose step before is judged, with Q known at both."""
    levels, words, judged = dict.fromkeys(INPUTS, 0), [None] * WORDS, False
    changes = []
    for number, step in enumerate(steps):
        before, old_words = levels, tuple(words)
        levels, now_judged = parse(step, levels)
        if levels["WPH"]:
            for word in range(WORDS):
                if levels[f"WSEL[{word}]"]:
                    words[word] = sum(levels[f"WD[{b}]"] << b for b in range(BITS))
        address_before = before["RA[0]"] | before["RA[1]"] << 1
        address = levels["RA[0]"] | levels["RA[1]"] << 1
        q_before, q_after = old_words[address_before], words[address]
        if number and judged and q_before is not None and q_after is not None:
            moved = tuple(pin for pin in INPUTS if before[pin] != levels[pin])
            changes.append(Change(number, moved, before, levels, old_words, q_before, q_after))
        judged = now_judged
    return changes


def stretches(changes):
    """Reads of each stored set of words, by the words, in the order of the sequence."""
    found = {}
    for change in changes:
        if change.kind() == "read":
            found.setdefault(change.words, []).append(change)
    return found


def check(steps):
    """Stop where the sequence misses a state of the array's tables, or moves address bits together."""
    changes = replay(steps)
    for change in changes:
        address = [pin for pin in change.moved if pin.startswith("RA")]
        if address and len(change.moved) > 1:
            raise VectorsError(f"step {change.step + 1} moves {' '.join(change.moved)} together")
        if change.kind() == "other" and change.switching:
            raise VectorsError(f"step {change.step + 1} switches Q in a state that no table is characterised at")
    reads = stretches(changes)
    for words in READS:
        moves = [(c.before["RA[0]"] | c.before["RA[1]"] << 1, c.after["RA[0]"] | c.after["RA[1]"] << 1)
                 for c in reads.get(words, [])]
        wanted = list(zip(GRAY_WALK, GRAY_WALK[1:]))
        if moves != wanted:
            raise VectorsError(f"words {' '.join(f'{w:02X}' for w in words)} are read at {moves}, not {wanted}")
    idle = {(c.moved[0], c.after[c.moved[0]]) for c in changes if c.kind() == "idle"}
    for pin in ("RA[0]", "RA[1]"):
        for level in (0, 1):
            if (pin, level) not in idle:
                raise VectorsError(f"no idle move of {pin} to {level} with every word holding one byte")
    opened = {(pin.split("[")[0], c.after["RA[0]"] | c.after["RA[1]"] << 1, c.q_after & 1)
              for c in changes if c.kind() in ("through", "opening") for pin in c.moved}
    for word in range(WORDS):
        for level in (0, 1):
            for pin in ("WSEL", "WD"):
                if (pin, word, level) not in opened:
                    raise VectorsError(f"{pin} never moves Q[0] to {level} through word {word}")
    for level in (0, 1):
        if not any(("WPH", word, level) in opened for word in range(WORDS)):
            raise VectorsError(f"WPH never opens a word that moves Q[0] to {level}")
    return changes


PORTS = " ".join(INPUTS) + " " + " ".join(f"Q[{b}]" for b in range(BITS)) + " VDD VSS"
LEGAL = " & ".join(f"!(WSEL[{a}] & WSEL[{b}])" for a in range(WORDS) for b in range(a + 1, WORDS))


def cell_text():
    """The array's [[cell]] table, which both configurations that list the array include."""
    steps = vectors()
    check(steps)
    lines = ["# jl_array4x8 in signoff, generated by python3 -m jolatch.array_vectors; do not edit", "",
             "[[cell]]", 'name = "jl_array4x8"', "row = false",
             "# One word open at a time, as its Liberty is characterised: with two open, WD to Q slows",
             f'legal = "{LEGAL}"', f'ports = "{PORTS}"',
             "# The array's tables are characterised at exactly the judged changes of this sequence",
             "# (jolatch.arcs builds them from it), and signoff measures only those changes",
             "vectors = ["]
    lines += [f'  "{step}",' for step in steps]
    lines += ["]", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="write the array's [[cell]] table for signoff")
    parser.add_argument("--out", default="signoff/jl_array4x8-cell.toml")
    args = parser.parse_args(argv)
    try:
        text = cell_text()
    except VectorsError as error:
        print(f"array_vectors: {error}", file=sys.stderr)
        return 1
    Path(args.out).parent.mkdir(parents=True, exist_ok=True)
    Path(args.out).write_text(text)
    print(f"array_vectors: wrote {args.out} with {len(vectors())} vectors")
    return 0


if __name__ == "__main__":
    sys.exit(main())
