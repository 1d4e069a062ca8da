# ------------------------------------------------------------------------------
# itest.py    Test current with the trim code held
# ------------------------------------------------------------------------------

from karto import bench, trim


def main():
    where = bench.corner()
    code, current = trim.held(where)
    print(f"trim_code = {code}")
    print(f"itest_ua = {current * 1e6:.6g}")
    return 0
