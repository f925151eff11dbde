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
# device, its drain and source nets; every gate is on pdh and every bulk on vss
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
    """Every other hv device of the first integrator: its gate node and its other terminals."""
    devices = {}
    for switch, (a, b) in SWITCHES.items():
        gn, gp = f"xint.xcore.{switch}_gn", f"xint.xcore.{switch}_gp"
        devices[f"xint.xcore.{switch}.xmn"] = (gn, [a, b, "0"])
        devices[f"xint.xcore.{switch}.xmp"] = (gp, [a, b, "vdd"])
        devices[f"xint.xcore.{switch}.xdn"] = ("0", [gn])
        devices[f"xint.xcore.{switch}.xdp"] = ("vdd", [gp])
        devices[f"xint.xcore.{switch}.xrn"] = ("pdh", [gn, "0"])
        devices[f"xint.xcore.{switch}.xrp"] = ("xint.pdb", [gp, "vdd"])
    for side in ("p", "n"):
        devices[f"xint.xcore.xps{side}.xm1"] = ("pdh", [f"xint.xcore.sum{side}", "vcmi", "0"])
    for device, (drain, source) in PRESETS.items():
        devices[f"xint.xcmfb.{device}"] = ("pdh", [drain, source, "0"])
    return devices


def clockgen_devices():
    """The hv devices of clockgen outside its pdh level shifter and drivers."""
    return {
        "xclk.xp5": ("xclk.pd_b", ["timer", "vdd"]),
    }


def main(folder):
    vdd, vddh = need(read_info(folder / "hv_oxide_info.txt"), "vdd", "vddh")
    table = read_table(folder / "hv_oxide_waves.txt")
    times = column(table, "time")
    waves = {key[2:-1].lower(): values for key, values in table.items() if key.lower().startswith("v(")}

    # from the first phase 1 to the end of the record
    starts = crossings(times, column(table, "v(p1)"), vdd / 2, rising=True)
    if len(starts) < 3:
        raise MeasureError(f"{len(starts)} phases 1 in the record, the bench runs four")
    start, stop = starts[0], times[-1]

    integrator, name = worst_oxide(times, waves, integrator_devices(), start, stop)
    print(f"integrator_oxide_v = {integrator:.4f}")
    print(f"worst in the integrator: {name}")
    clock, name = worst_oxide(times, waves, clockgen_devices(), start, stop)
    print(f"clockgen_oxide_v = {clock:.4f}")
    print(f"worst in clockgen: {name}")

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
