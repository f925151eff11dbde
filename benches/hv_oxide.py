import os
import sys
from pathlib import Path

from measure import MeasureError
from measure.edges import crossings, step_ratios
from measure.oxide import worst_oxide
from measure.readers import column, need, read_info, read_table

# QFG SWITCHES OF THE FIRST INTEGRATOR
# instance, its a and b nets
SWITCHES = {
    "xsinp": ("vinp", "xint.xcore.botp"),
    "xsinn": ("vinn", "xint.xcore.botn"),
    "xsrpp": ("vrefp", "xint.xcore.botp"),
    "xsrnn": ("vrefn", "xint.xcore.botn"),
    "xsrnp": ("vrefn", "xint.xcore.botp"),
    "xsrpn": ("vrefp", "xint.xcore.botn"),
}

# CMFB PRESETS
# device, its drain and source nets; every gate is on the VDDH-level pdh, because a VDD-level
# gate cannot pass vcm or cmbias at the slow corner
PRESETS = {
    "xp1": ("out1p", "vcm"),
    "xp2": ("out1n", "vcm"),
    "xp3": ("xint.cmctl", "cmbias"),
    "xp4": ("xint.xcmfb.tp", "vcm"),
    "xp5": ("xint.xcmfb.tn", "vcm"),
    "xp6": ("xint.xcmfb.bp", "cmbias"),
    "xp7": ("xint.xcmfb.bn", "cmbias"),
}

# Left out as the specification's own exception, because they see VDDH: every hv device of
# qfg_driver (XML1, XML2, XMP1, XMP2, XMH, XMN3, XMP3, XMN4, XMP4) and the pdh level shifter and
# drivers of clockgen (XN10 to XN16, XP11 to XP16).


def integrator_devices():
    """Every other hv device of the first integrator as (kind, gate, drain, source, bulk).

    The refresh NMOS XRN has its gate on pre and the PMOS XRP on pdb, both VDD-level.
    """
    devices = {}
    for switch, (a, b) in SWITCHES.items():
        gn, gp = f"xint.xcore.{switch}_gn", f"xint.xcore.{switch}_gp"
        devices[f"xint.xcore.{switch}.xmn"] = ("n", gn, a, b, "0")
        devices[f"xint.xcore.{switch}.xmp"] = ("p", gp, a, b, "vdd")
        devices[f"xint.xcore.{switch}.xdn"] = ("n", "0", "0", gn, "0")
        devices[f"xint.xcore.{switch}.xdp"] = ("p", "vdd", "vdd", gp, "vdd")
        devices[f"xint.xcore.{switch}.xrn"] = ("n", "pre", gn, "0", "0")
        devices[f"xint.xcore.{switch}.xrp"] = ("p", "xint.pdb", gp, "vdd", "vdd")
    for device, (drain, source) in PRESETS.items():
        devices[f"xint.xcmfb.{device}"] = ("n", "pdh", drain, source, "0")
    return devices


def preset_devices():
    """The summing-node presets, lv NMOS on pre."""
    return {f"xint.xcore.xps{side}.xm1": ("n", "pre", f"xint.xcore.sum{side}", "vcmi", "0") for side in "pn"}


def clockgen_devices():
    """The hv devices of clockgen outside its pdh level shifter and drivers."""
    return {
        "xclk.xp5": ("p", "xclk.pd_b", "timer", "vdd", "vdd"),
    }


def main(folder):
    vdd, vddh, settled, release = need(read_info(folder / "hv_oxide_info.txt"), "vdd", "vddh", "settled", "pd_release")
    table = read_table(folder / "hv_oxide_waves.txt")
    times = column(table, "time")
    waves = {key[2:-1].lower(): values for key, values in table.items() if key.lower().startswith("v(")}

    # power-down once both supplies have settled, wake-up until the first phase 1, then running
    starts = [at for at in crossings(times, column(table, "v(p1)"), vdd / 2, rising=True) if at > release]
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} phases 1 in the record, the bench runs four")
    start, stop = starts[0], times[-1]
    windows = {"power-down": (settled, release), "wake-up": (release, start), "running": (start, stop)}

    for label, devices in (("integrator", integrator_devices()), ("clockgen", clockgen_devices()),
                           ("preset_lv", preset_devices())):
        volts, name = worst_oxide(times, waves, devices, settled, stop)
        print(f"{label}_oxide_v = {volts:.4f}")
        print(f"worst of {label}: {name}")
        for window, (begin, end) in windows.items():
            volts, name = worst_oxide(times, waves, devices, begin, end)
            print(f"  {window:10s} {volts:.4f} V at {name}")

    # COUPLING
    # gate step over driver step on the input switch, 20 ns before to 300 ns after each edge
    drive = column(table, "v(xint.hnin)")
    edges = [edge for rising in (True, False)
             for edge in crossings(times, drive, vddh / 2, rising) if start < edge < stop - 300e-9]
    for label, driver, gate in (("n", "xint.hnin", "xint.xcore.xsinp_gn"), ("p", "xint.hpin", "xint.xcore.xsinp_gp")):
        ratios = step_ratios(times, waves[driver], waves[gate], edges, 20e-9, 300e-9)
        print(f"coupling_{label} = {sum(ratios) / len(ratios):.4f}")


if __name__ == "__main__":
    try:
        main(Path(os.environ.get("SIGNOFF_DIR", ".")))
    except MeasureError as error:
        sys.exit(f"hv_oxide: {error}")
