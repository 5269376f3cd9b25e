#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# add8_vectors.py                  clocked logic vectors of stscl_add8
# ----------------------------------------------------------------------------
"""Skewed operand vectors for the logic check of stscl_add8.

Each vector is one clock phase. Bit i of word w takes its operands in phase
2w + i, when its own clock is high, and holds them through its hold phase.
"""
import argparse
import sys

BITS = 8

# ------------------------------------------------------------------ words ---

#         a      b      carry in
WORDS = (
    (0x00, 0x00, 0),
    (0xFF, 0x00, 1),          # a carry through all eight bits
    (0x55, 0xAA, 0),          # every bit propagates, none generates
    (0xFF, 0xFF, 1),          # every bit generates
    (0x0F, 0xF1, 0),          # generated in bit 0, carried to the end
    (0xA5, 0x3C, 1),
    (0x00, 0x00, 1),
    (0x80, 0x80, 0),          # generated in bit 7 alone
)


def phases(words=WORDS):
    """[(judged, {input: value})] of one vector per phase."""
    vectors = []
    last = 2 * (len(words) - 1) + BITS
    for phase in range(last + 1):
        values = {"CK": 1 - phase % 2, "CKB": phase % 2}
        for bit in range(BITS):
            word = (phase - bit) // 2
            if phase == 0 and bit > 0:
                word = None
            elif (phase - bit) % 2 or not 0 <= word < len(words):
                continue
            a, b, carry = words[word] if word is not None else (0, 0, 0)
            for name, operand in (("A", a), ("B", b)):
                bit_value = (operand >> bit) & 1
                values[f"{name}{bit}"] = bit_value
                values[f"{name}_N{bit}"] = 1 - bit_value
            if bit == 0:
                values["CI"], values["CI_N"] = carry, 1 - carry
        vectors.append((phase >= BITS, values))
    return vectors


def expected(words=WORDS):
    """(sum, carry out) of each word, for the tests of the sequence."""
    return [((a + b + c) & 0xFF, (a + b + c) >> 8) for a, b, c in words]


def toml_lines(vectors):
    lines = ["vectors = ["]
    for judged, values in vectors:
        text = " ".join(f"{name}={value}" for name, value in values.items())
        lines.append(f'    "{"" if judged else "? "}{text}",')
    lines.append("]")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description="print the vectors of stscl_add8 for signoff/stscl.toml")
    parser.parse_args(argv)
    print("\n".join(toml_lines(phases())))


if __name__ == "__main__":
    sys.exit(main())
