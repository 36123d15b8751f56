# Raw-file reader cases

These files feed `tests/test_raw.py`. The good raw files come from three small
ngspice decks that hold only sources, resistors and capacitors, so no process
kit is needed. The damaged copies are cut from the good files by
`make_damaged.py`. Every `.raw` file here is generated and should be remade
rather than edited by hand.

## Regenerating

Run from this folder, with ngspice 45 on the path:

```
OMP_NUM_THREADS=1 ngspice -b rc_tran.cir
OMP_NUM_THREADS=1 ngspice -b rc_ac.cir
OMP_NUM_THREADS=1 ngspice -b op_tran.cir
../../../.venv/bin/python make_damaged.py
```

The decks run with one thread (`set num_threads=1`). The `Date:` lines change on
every run, which the tests do not look at. The script swaps exact header lines
such as `No. Points: 71`, so it stops with an error if a new ngspice run gives a
different point count. The point counts in the tests must then be updated too.

## Good files

| File | Deck | Contents |
|------|------|----------|
| `rc_tran_binary.raw` | `rc_tran.cir` | 1 V step into 1 kΩ and 1 µF, binary real transient, 71 points |
| `rc_tran_ascii.raw` | `rc_tran.cir` | the same plot written with `set filetype=ascii` |
| `rc_ac_binary.raw` | `rc_ac.cir` | RC low-pass with its corner at 1 kHz, binary complex AC, 11 points |
| `rc_ac_ascii.raw` | `rc_ac.cir` | the same plot in ASCII |
| `op_tran_binary.raw` | `op_tran.cir` | two binary real plots from one `write op1.all tran1.all`, an operating point of a 1 kΩ / 3 kΩ divider from 2 V and a 61-point step of the same divider loaded with 1 µF |

In the AC files ngspice writes the frequency scale as complex with a zero
imaginary part, so every value takes 16 bytes in the binary file.

## Damaged copies

| File | Made from | Damage |
|------|-----------|--------|
| `empty.raw` | | zero bytes |
| `rc_tran_binary_truncated.raw` | `rc_tran_binary.raw` | last 5 bytes removed |
| `rc_tran_binary_padded.raw` | `rc_tran_binary.raw` | 8 zero bytes appended |
| `rc_tran_binary_points.raw` | `rc_tran_binary.raw` | `No. Points` raised from 71 to 72 |
| `rc_tran_binary_header.raw` | `rc_tran_binary.raw` | `Flags:` line corrupted to `Fl@gs:` |
| `rc_tran_binary_variables.raw` | `rc_tran_binary.raw` | `No. Variables` lowered from 4 to 3 |
| `rc_tran_binary_nopoints.raw` | `rc_tran_binary.raw` | `No. Points` line removed |
| `rc_tran_binary_zeropoints.raw` | `rc_tran_binary.raw` | `No. Points` set to 0 |
| `rc_tran_binary_names.raw` | `rc_tran_binary.raw` | variable 3 renamed `V(IN)`, which repeats `v(in)` |
| `rc_tran_binary_nan.raw` | `rc_tran_binary.raw` | v(out) of point 10 replaced by a NaN |
| `rc_tran_ascii_truncated.raw` | `rc_tran_ascii.raw` | last three lines of the last point removed |
| `rc_tran_ascii_padded.raw` | `rc_tran_ascii.raw` | one value line appended |
| `rc_tran_ascii_nonnumeric.raw` | `rc_tran_ascii.raw` | exponent letter of line 116 changed to `g` |
| `rc_tran_ascii_nan.raw` | `rc_tran_ascii.raw` | line 116 replaced by `nan` |
| `rc_tran_ascii_index.raw` | `rc_tran_ascii.raw` | point index 20 written as 21 |
| `rc_tran_ascii_points.raw` | `rc_tran_ascii.raw` | `No. Points` lowered from 71 to 70 |
| `rc_ac_ascii_complex.raw` | `rc_ac_ascii.raw` | imaginary part of line 16 removed |
| `rc_ac_ascii_flags.raw` | `rc_ac_ascii.raw` | `unpadded` added to the flags |
| `rc_ac_ascii_variables.raw` | `rc_ac_ascii.raw` | `No. Variables` raised from 4 to 5 |
| `rc_ac_binary_truncated.raw` | `rc_ac_binary.raw` | last 8 bytes removed, half of one complex value |
| `rc_ac_binary_padded.raw` | `rc_ac_binary.raw` | 16 zero bytes appended |
| `rc_ac_binary_newline.raw` | `rc_ac_binary.raw` | one newline appended |
| `op_tran_binary_truncated.raw` | `op_tran_binary.raw` | last 8 bytes of the second plot removed |
| `op_tran_binary_points.raw` | `op_tran_binary.raw` | `No. Points` of the first plot raised from 1 to 2 |

Every damaged file must make `read_raw` raise `RawError`. The tests also check
the line number or byte offset that the message gives for each file.
