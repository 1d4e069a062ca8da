# ------------------------------------------------------------------------------
# trim_curve.py    ITEST and mode 11 GBW at every trim code
# ------------------------------------------------------------------------------

from karto import ac, bench, spice, trim


def main():
    where = bench.corner()
    code, currents = trim.run(where)
    print(f"trim_code = {code}")
    for number, current in enumerate(currents):
        print(f"itest_code{number}_ua = {current * 1e6:.6g}")

    # mode 11 AC at every code
    for number in range(len(currents)):
        folder = where["dir"] / f"ac11_code{number}"
        spice.run(ac.deck(where, number, "11"), folder, "ac")
        found = ac.mode_figures(folder)
        print(f"gbw11_code{number}_mhz = {found['gbw']:.6g}")
    return 0
