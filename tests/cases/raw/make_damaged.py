"""Writes the damaged raw files from the good ones beside this script."""

import math
import struct
from pathlib import Path

HERE = Path(__file__).resolve().parent


def read(name):
    return (HERE / name).read_bytes()


def write(name, data):
    (HERE / name).write_bytes(data)


def swap(data, old, new):
    if data.count(old) != 1:
        raise SystemExit(f"expected exactly one {old!r} to replace")
    return data.replace(old, new)


def swap_line(data, number, new):
    lines = data.split(b"\n")
    if lines[number - 1] == new:
        raise SystemExit(f"line {number} is already {new!r}")
    lines[number - 1] = new
    return b"\n".join(lines)


def main():
    tran = read("rc_tran_binary.raw")
    write("rc_tran_binary_truncated.raw", tran[:-5])
    write("rc_tran_binary_padded.raw", tran + bytes(8))
    write("rc_tran_binary_points.raw", swap(tran, b"No. Points: 71\n", b"No. Points: 72\n"))
    write("rc_tran_binary_header.raw", swap(tran, b"Flags: real\n", b"Fl@gs: real\n"))
    write("rc_tran_binary_variables.raw", swap(tran, b"No. Variables: 4\n", b"No. Variables: 3\n"))
    write("rc_tran_binary_nopoints.raw", swap(tran, b"No. Points: 71\n", b""))
    write("rc_tran_binary_zeropoints.raw", swap(tran, b"No. Points: 71\n", b"No. Points: 0\n"))
    write("rc_tran_binary_names.raw", swap(tran, b"\t3\ti(v1)\tcurrent\n", b"\t3\tV(IN)\tcurrent\n"))

    # Point 10 of v(out) becomes a NaN.
    start = tran.index(b"Binary:\n") + len(b"Binary:\n") + (10 * 4 + 2) * 8
    write("rc_tran_binary_nan.raw", tran[:start] + struct.pack("<d", math.nan) + tran[start + 8:])

    # Line 116 holds v(out) of point 20.
    text = read("rc_tran_ascii.raw")
    lines = text.split(b"\n")
    write("rc_tran_ascii_truncated.raw", b"\n".join(lines[:-4]) + b"\n")
    write("rc_tran_ascii_padded.raw", text + b"\t1.000000000000000e+00\n")
    write("rc_tran_ascii_nonnumeric.raw", swap_line(text, 116, lines[115].replace(b"e", b"g")))
    write("rc_tran_ascii_nan.raw", swap_line(text, 116, b"\tnan"))
    write("rc_tran_ascii_index.raw", swap(text, b"\n 20\t", b"\n 21\t"))
    write("rc_tran_ascii_points.raw", swap(text, b"No. Points: 71\n", b"No. Points: 70\n"))

    # Line 16 holds v(out) of point 0 as re,im.
    ac_text = read("rc_ac_ascii.raw")
    write("rc_ac_ascii_complex.raw", swap_line(ac_text, 16, ac_text.split(b"\n")[15].split(b",")[0]))
    write("rc_ac_ascii_flags.raw", swap(ac_text, b"Flags: complex\n", b"Flags: complex unpadded\n"))
    write("rc_ac_ascii_variables.raw", swap(ac_text, b"No. Variables: 4\n", b"No. Variables: 5\n"))

    ac = read("rc_ac_binary.raw")
    write("rc_ac_binary_truncated.raw", ac[:-8])
    write("rc_ac_binary_padded.raw", ac + bytes(16))
    write("rc_ac_binary_newline.raw", ac + b"\n")

    both = read("op_tran_binary.raw")
    write("op_tran_binary_truncated.raw", both[:-8])
    write("op_tran_binary_points.raw", swap(both, b"No. Points: 1\n", b"No. Points: 2\n"))

    write("empty.raw", b"")


if __name__ == "__main__":
    main()
