#!/usr/bin/env python3
"""Writes circuits/norsha.spice, the analog top of NORSHA, from the blocks' port lists.

The top holds every analog block, the kit inverters through which the logic drives them, and the
estimated wire loads between blocks. Run it again after a block's ports change.
"""
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
INVERTER = "sky130_fd_sc_hd__inv_2"


def ports(block):
    text = (ROOT / "circuits" / f"{block}.spice").read_text()
    found = re.search(rf"(?ims)^\.subckt\s+{block}\s+(.*?)\n(?!\+)", text)
    if not found:
        sys.exit(f"circuits/{block}.spice has no .subckt {block}")
    return found.group(1).replace("\n+", " ").split()


def between(names, first, last):
    return names[names.index(first) + 1:names.index(last)]


def main():
    tdc = ports("tdc")
    raw = between(tdc, "clear", "vdd")
    dco = ports("dco")
    bands = [name for name in dco if re.fullmatch(r"band\d+", name)]
    fines = [name for name in dco if re.fullmatch(r"fine\d+", name)]
    mmd_mods = [name for name in ports("mmd") if re.fullmatch(r"mod\d+", name)]
    codes = [name for name in ports("dtc") if re.fullmatch(r"code\d+", name)]
    driven = ["en"] + bands + fines + mmd_mods + ["sync"] + codes + ["zero", "clear"]
    supplies = ["vdd_ref", "vdd_bias", "vdd_dco", "vdd_mmd", "vdd_dtc", "vdd_tdc", "vdd_out", "vddl"]

    lines = [
        "* NORSHA analog top: blocks, logic drivers and estimated wire loads",
        "* Written by scripts/make_top.py from the blocks' port lists; edit the script, not this file.",
        "* Each logic output reaches its block through one kit inverter, so the logic drives the",
        "* complement (pins named <pin>_l). Each block has its own supply pin for the power breakdown.",
        "",
    ]
    head = ["ref_in", "ckout", "refck", "div", "divd"] + raw + [f"{name}_l" for name in driven] + supplies + ["vss"]
    lines.append(".subckt norsha " + head[0])
    for start in range(1, len(head), 12):
        lines.append("+ " + " ".join(head[start:start + 12]))
    lines += ["", "* logic output drivers"]
    for name in driven:
        lines.append(f"xl_{name} {name}_l vss vss vddl vddl {name} {INVERTER}")
    lines += [
        "",
        "* blocks",
        "xref ref_in refck vdd_ref vss refbuf",
        "xbias vdd_bias vbp vbn vdd_bias vss bias  $ always enabled: no power-down mode yet",
        "xdco en " + " ".join(bands) + " " + " ".join(fines) + " vbp vbn dcop dcon vdd_dco vss dco",
        "xmmd dcop " + " ".join(mmd_mods) + " sync div vdd_mmd vss mmd",
        "xdtc div " + " ".join(codes) + " divd vdd_dtc vss dtc",
        "xtdc refck divd zero clear " + " ".join(raw) + " vdd_tdc vss tdc",
        "xout dcon ckout vdd_out vss outbuf",
        "",
        "* estimated wire loads",
        "cw_refck refck vss 20f  $ REFCK to the TDC START pin and the logic, about 200 um",
        "cw_dcop dcop vss 8f  $ DCO to the MMD clock pin, placed beside it",
        "cw_dcon dcon vss 5f  $ DCO to outbuf, placed beside it",
        "cw_div div vss 10f  $ MMD to the DTC and the logic, about 100 um",
        "cw_divd divd vss 8f  $ DTC to the TDC STOP pin, placed beside it",
        "cw_bias vbp vss 20f  $ bias lines to the DCO, about 200 um",
        "cw_biasn vbn vss 20f  $ bias lines to the DCO, about 200 um",
    ]
    for name in raw:
        lines.append(f"cw_{name} {name} vss 4f  $ TDC output to the logic, about 40 um")
    for name in driven:
        lines.append(f"cw_{name} {name} vss 3f  $ logic driver to its block pin, about 30 um")
    lines += [".ends norsha", ""]
    (ROOT / "circuits" / "norsha.spice").write_text("\n".join(lines))


if __name__ == "__main__":
    main()
