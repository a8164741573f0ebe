# ----------------------------------------------------------------------------
# make_cases.py   Writes the wrdata test inputs in this folder
# ----------------------------------------------------------------------------
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent


def rows():
    return [f" {t:.8e}  {t * 1e9:.8e}  {t:.8e}  {-t * 1e9:.8e} \n" for t in np.linspace(0, 1e-9, 11)]


def main():
    good = rows()
    (HERE / "wrdata_good.dat").write_text("".join(good))
    (HERE / "wrdata_named.dat").write_text(" time v(out) time v(ref)\n" + "".join(good))

    text = "".join(good)
    (HERE / "wrdata_truncated.dat").write_text(text[: len(text) // 2 + 7])

    short = list(good)
    short[4] = " ".join(short[4].split()[:3]) + "\n"
    (HERE / "wrdata_short_line.dat").write_text("".join(short))

    garbled = list(good)
    garbled[6] = garbled[6].replace("e-10", "x-10", 1)
    (HERE / "wrdata_garbled.dat").write_text("".join(garbled))

    nan = list(good)
    nan[6] = " ".join(nan[6].split()[:3] + ["nan"]) + "\n"
    (HERE / "wrdata_nan.dat").write_text("".join(nan))

    (HERE / "wrdata_empty.dat").write_text("")
    (HERE / "wrdata_half_header.dat").write_text(" time v(out)\n" + "".join(good))

    scales = list(good)
    fields = scales[3].split()
    fields[2] = "9.99999999e-01"
    scales[3] = " ".join(fields) + "\n"
    (HERE / "wrdata_unequal_scales.dat").write_text("".join(scales))


if __name__ == "__main__":
    main()
