# Logic vectors of the array

import argparse
import sys

# Patterns written in two passes: every bit of every word takes both levels
PATTERNS = (
    ("10100101", "01011010", "11000011", "00111100"),
    ("01011010", "10100101", "00111100", "11000011"),
)


def _word(prefix, value):
    return " ".join(f"{prefix}[{bit}]={value[bit]}" for bit in range(len(value)))


def _address(word):
    return f"RA[0]={word & 1} RA[1]={word >> 1 & 1}"


def vectors():
    """Writes of each word, reads of each word, and a data change with WPH low that must not write."""
    steps = []
    for number, patterns in enumerate(PATTERNS):
        for word, value in enumerate(patterns):
            mark = "? " if number == 0 else ""
            steps.append(f"{mark}{_word('WD', value)} WSEL[{word}]=1 {_address(word)}")
            steps.append("WPH=1")
            steps.append("WPH=0")
            steps.append(f"WSEL[{word}]=0")
        for word in range(len(patterns)):
            steps.append(_address(word))
    steps.append(f"{_word('WD', '11111111')} WSEL[2]=1 {_address(2)}")
    steps.append("WSEL[2]=0 WD[0]=0 WD[7]=0")
    return steps


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the array's logic vectors as a TOML list")
    parser.parse_args(argv)
    print("vectors = [")
    for step in vectors():
        print(f'  "{step}",')
    print("]")
    return 0


if __name__ == "__main__":
    sys.exit(main())
