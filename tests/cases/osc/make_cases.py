"""Write the osc_post test tables.

Every band is a straight line f_k(v) = a_k (0.5 + v) GHz with a_k = 2 / (1 + 0.1 k),
so the figures of the known case follow by hand:
  band_high_ghz = 1.9 a_0 = 3.8
  band_low_ghz = 0.9 a_15 = 0.72
  overlap_min_pct, first seam in 0.8 to 1.2 GHz is 5/6: (1.9 / 0.9)(1.5 / 1.6) - 1 = 97.917%
The tables are in the form that the deck's wrdata writes.
"""

from pathlib import Path

HERE = Path(__file__).parent
VCTRLS = [0.4, 1.4]


def slope(band):
    return 2 / (1 + 0.1 * band)


def write(name, bands=range(16), vctrls=VCTRLS, scale=lambda band, vctrl: 1.0, extra=(), garble=False):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    rows = [(band, vctrl, slope(band) * (0.5 + vctrl) * scale(band, vctrl) * 1e9)
            for band in reversed(list(bands)) for vctrl in vctrls]
    rows += list(extra)
    lines = [" point             band              vctrl             freq_hz          "]
    for point, (band, vctrl, hertz) in enumerate(rows):
        lines.append(f" {point:.10e}  {band:.10e}  {vctrl:.10e}  {hertz:.10e} ")
    if garble:
        lines[5] = lines[5].replace("e+08", "e+0#", 1).replace("e+09", "e+0#", 1)
    (folder / "osc_table.txt").write_text("\n".join(lines) + "\n")


def main():
    write("known")

    # bands 9 to 15 at 0.4 of their speed leave a gap at the 8/9 seam, 0.8 against 1.0 GHz
    write("gap", scale=lambda band, vctrl: 0.4 if band >= 9 else 1.0)

    # every band below 1.2 GHz
    write("slow", scale=lambda band, vctrl: 0.25)

    # band 15 missing
    write("short", bands=range(15))

    # no 1.4 V point
    write("nohigh", vctrls=VCTRLS[:1])

    # a failed measure, which the deck records as -1 Hz
    write("failed", scale=lambda band, vctrl: -1 / (slope(band) * 1.9e9) if (band, vctrl) == (6, 1.4) else 1.0)

    # band 3 at 0.4 V twice
    write("twice", extra=[(3, 0.4, 1.0e9)])

    # a garbled number
    write("garbled", garble=True)

    # band 14 slower than band 15 at 0.4 V, so the low edge is not the last band's
    write("low_inner", scale=lambda band, vctrl: 0.7 if (band, vctrl) == (14, 0.4) else 1.0)

    # band 1 faster than band 0 at 1.4 V, so the high edge is not the first band's
    write("high_inner", scale=lambda band, vctrl: 1.2 if (band, vctrl) == (1, 1.4) else 1.0)

    # band 8 at half speed at 1.4 V, so the 7/8 seam is worse than the first one in range
    write("seam_inner", scale=lambda band, vctrl: 0.5 if (band, vctrl) == (8, 1.4) else 1.0)


if __name__ == "__main__":
    main()
