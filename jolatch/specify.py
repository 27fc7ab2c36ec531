# Verilog specify blocks from the typical Liberty

import argparse
import re
import sys
from pathlib import Path

from liberty.parser import parse_liberty

# Grid point every delay is read at: the second slew (0.0966 ns) and the second load (0.0234 pF)
SLEW_INDEX = 1
LOAD_INDEX = 1
# Constraint point: the second slew of the constrained and related pins
CONSTRAINT_INDEX = 1

BEGIN = "  // Delays from the typical Liberty, written by jolatch.specify; do not edit below"
END = "  // End of the delays from the typical Liberty"


class SpecifyError(ValueError):
    """A Liberty file or a model that cannot give or take a specify block."""


def _text(value):
    return str(value).strip('"')


def _value(group, name, indexes):
    tables = group.get_groups(name)
    if not tables:
        raise SpecifyError(f"timing of {_text(group['related_pin'])} has no {name} table")
    array = tables[0].get_array("values")
    try:
        return float(array[indexes] if isinstance(indexes, tuple) else array[0][indexes])
    except IndexError:
        raise SpecifyError(f"{name} table is smaller than the grid point {indexes}") from None


def constraint_limit(timing, point):
    """The larger of a constraint group's tables at a point; a group may hold one edge alone."""
    names = [name for name in ("rise_constraint", "fall_constraint") if timing.get_groups(name)]
    if not names:
        raise SpecifyError(f"timing of {_text(timing['related_pin'])} has no constraint table")
    return max(_value(timing, name, point) for name in names)


def high_pulse(pin):
    """A pin's min_pulse_width timing group, whose rise_constraint is its shortest high pulse; None without one."""
    widths = [timing for timing in pin.get_groups("timing") if _text(timing["timing_type"] or "") == "min_pulse_width"]
    if len(widths) > 1:
        raise SpecifyError(f"pin {pin.args[0]} has {len(widths)} min_pulse_width timing groups")
    if widths and not widths[0].get_groups("rise_constraint"):
        raise SpecifyError(f"the min_pulse_width of pin {pin.args[0]} has no rise_constraint")
    return widths[0] if widths else None


def _condition(when):
    return when.replace("&", " & ").replace("|", " | ")


def pins_of(cell_group):
    """Pin groups of a cell, with the bits of every bus in their place."""
    for group in cell_group.groups:
        if group.group_name == "pin":
            yield group
        elif group.group_name == "bus":
            yield from group.get_groups("pin")


def timed_groups(cell_group):
    """(name, group) of every pin, and of every bus, whose own timing holds for each of its bits."""
    for group in cell_group.groups:
        if group.group_name == "pin":
            yield str(group.args[0]), group
        elif group.group_name == "bus":
            yield str(group.args[0]), group
            for pin in group.get_groups("pin"):
                yield str(pin.args[0]), pin


def _path_ends(related, name):
    """Ends and operator of a path. Icarus takes no bit of a bus in a path, so a bus bit
    becomes its whole bus in a full path, which keeps the slowest of its bits' delays."""
    if "[" in related or "[" in name:
        return related.split("[")[0], "*>", name.split("[")[0]
    return related, "=>", name


def specify_lines(cell_group):
    """Specify lines of one Liberty cell: paths, setup, hold and pulse width."""
    lines = []
    checks = {}
    paths = {}
    for name, pin in timed_groups(cell_group):
        for timing in pin.get_groups("timing"):
            related = _text(timing["related_pin"])
            kind = _text(timing["timing_type"] or "combinational")
            when = timing["when"]
            if kind in ("combinational", "rising_edge", "falling_edge"):
                rise = _value(timing, "cell_rise", (SLEW_INDEX, LOAD_INDEX))
                fall = _value(timing, "cell_fall", (SLEW_INDEX, LOAD_INDEX))
                key = (_condition(_text(when)) if when else "", *_path_ends(related, name))
                old_rise, old_fall = paths.get(key, (rise, fall))
                paths[key] = (max(rise, old_rise), max(fall, old_fall))
            elif kind == "min_pulse_width":
                high = _value(timing, "rise_constraint", CONSTRAINT_INDEX)
                lines.append(f"$width(posedge {name}, {max(high, 0.0):.4f});")
            elif kind in ("setup_falling", "hold_falling", "setup_rising", "hold_rising"):
                edge = "negedge" if kind.endswith("falling") else "posedge"
                point = (CONSTRAINT_INDEX, CONSTRAINT_INDEX)
                limit = constraint_limit(timing, point)
                checks.setdefault((name, edge, related), {})[kind.split("_")[0]] = limit
            else:
                raise SpecifyError(f"timing type {kind} of {name} has no specify form here")

    for (condition, source, operator, target), (rise, fall) in paths.items():
        path = f"({source} {operator} {target}) = ({rise:.4f}, {fall:.4f});"
        lines.insert(len([line for line in lines if line.startswith(("(", "if"))]),
                     f"if ({condition}) {path}" if condition else path)

    # Write setup and hold together: $setuphold takes the negative limits a latch can have. A lone
    # check (a word select's setup at WPH rising) takes no negative limit, so it is held at zero.
    for (name, edge, related), limits in sorted(checks.items()):
        if set(limits) == {"setup", "hold"}:
            lines.append(f"$setuphold({edge} {related}, {name}, {limits['setup']:.4f}, {limits['hold']:.4f});")
        elif set(limits) == {"setup"}:
            lines.append(f"$setup({name}, {edge} {related}, {max(limits['setup'], 0.0):.4f});")
        else:
            raise SpecifyError(f"{name} has checks {', '.join(sorted(limits))} against {related}")
    return lines


def rewrite_model(text, lines):
    """Put the specify block between the markers before endmodule, replacing an old one."""
    block = [BEGIN, "  specify"] + [f"    {line}" for line in lines] + ["  endspecify", END]
    if BEGIN in text:
        if END not in text:
            raise SpecifyError("the model has the start marker of a specify block but not its end")
        pattern = re.compile(re.escape(BEGIN) + r".*?" + re.escape(END), re.DOTALL)
        return pattern.sub(lambda _match: "\n".join(block), text, count=1)
    if text.count("endmodule") != 1:
        raise SpecifyError("the model must hold exactly one module")
    return text.replace("endmodule", "\n".join(block) + "\nendmodule", 1)


def update_models(liberty_path, models_folder, out_folder=None):
    """Renew the specify block of each Liberty cell's model, in place or into out_folder."""
    library = parse_liberty(Path(liberty_path).read_text())
    written = []
    for cell in library.get_groups("cell"):
        name = cell.args[0]
        path = Path(models_folder) / f"{name}.v"
        if not path.exists():
            raise SpecifyError(f"no Verilog model {path} for Liberty cell {name}")
        target = Path(out_folder or models_folder) / f"{name}.v"
        target.parent.mkdir(parents=True, exist_ok=True)
        target.write_text(rewrite_model(path.read_text(), specify_lines(cell)))
        written.append(target)
    return written


def main(argv=None):
    parser = argparse.ArgumentParser(description="write specify blocks from Liberty files")
    parser.add_argument("liberty", nargs="+")
    parser.add_argument("--models", default="cells")
    parser.add_argument("--out", help="write the models here instead of over --models")
    args = parser.parse_args(argv)
    try:
        for liberty in args.liberty:
            for path in update_models(liberty, args.models, args.out):
                print(f"specify: wrote {path}")
    except SpecifyError as error:
        print(f"specify: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
