"""Write the osc_post test tables.

Every band is a straight line f_k(v) = a_k (0.5 + v) GHz with a_k = 2 / (1 + 0.1 k),
so the figures of the known case follow by hand:
  band_high_ghz = 1.9 a_0 = 3.8
  band_low_ghz = 0.9 a_15 = 0.72
  overlap_min_pct, first seam in 0.8 to 1.2 GHz is 5/6: (1.9 / 0.9)(1.5 / 1.6) - 1 = 97.917%
  band_1p2 = 13 (1.2 GHz at 0.88 V), kvco_1p2_ghz_per_v = a_13 = 0.869565
  supply_1p2_ma = 1 + 0.5 x 0.88 = 1.44
"""

from pathlib import Path

HERE = Path(__file__).parent
VCTRLS = [0, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.4]


def slope(band):
    return 2 / (1 + 0.1 * band)


def write(name, bands=range(16), vctrls=VCTRLS, scale=lambda band: 1.0, duty=lambda band, vctrl: 0.5):
    folder = HERE / name
    folder.mkdir(exist_ok=True)
    lines = ["band vctrl freq_hz supply_a duty"]
    for band in reversed(list(bands)):
        for vctrl in vctrls:
            hertz = slope(band) * (0.5 + vctrl) * scale(band) * 1e9
            amps = -(1e-3 + 0.5e-3 * vctrl)
            lines.append(f"{band} {vctrl:g} {hertz:.6E} {amps:.6g} {duty(band, vctrl):g}")
    (folder / "osc_table.txt").write_text("\n".join(lines) + "\n")


def main():
    # known figures, duty 47% at one point and 40% at 0 V, which does not count
    write("known", duty=lambda band, vctrl: 0.47 if (band, vctrl) == (3, 0.9) else 0.40 if vctrl == 0 else 0.5)

    # bands 9 to 15 at 0.4 of their speed leave a gap at the 8/9 seam, 0.8 against 1.0 GHz
    write("gap", scale=lambda band: 0.4 if band >= 9 else 1.0)

    # every band below 1.2 GHz, so no band serves the gain point
    write("slow", scale=lambda band: 0.25)

    # band 15 missing
    write("short", bands=range(15))

    # no 1.4 V point
    write("nohigh", vctrls=VCTRLS[:-1])


if __name__ == "__main__":
    main()
