#!/usr/bin/env python3
# ==============================================================================
# trim_gen.py : types out the trim array and trim switch netlists
# ==============================================================================
"""Writes analog/trim_array.sp and analog/trim_switch.sp, which are regular
and too long to type by hand. Run `python3 analog/trim_gen.py` after a change;
the written files say that they come from here.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "sizing"))
from diffusion import text as junctions  # noqa: E402

HERE = Path(__file__).resolve().parent
BITS = 7

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# The unit is the reference mirror's unit, gm/ID 10 at 0.18 uA typical, with
# sigma(dI/I) about 0.6% from the kit's mismatch (2.2 mV um for delvto).
UNIT_W, UNIT_L = 1.26, 10
CASCODE_W, CASCODE_L = 0.62, 1       # per unit, same density as the reference cascode
SWITCH_L = 0.5
DUMMIES = 96                         # drawn array, 45 by 5 places less 129 units


def mos(name, drain, gate, source, bulk, kind, width, length, fingers=1, note=""):
    line = (f"{name:<8} {drain:<8} {gate:<8} {source:<8} {bulk:<5} sg13_lv_{kind} "
            f"w={width:.4g}u l={length:.4g}u ng={fingers} {junctions(width, fingers)}")
    return line + (f"  ; {note}" if note else "")


def banner(name, description):
    rule = "* " + "=" * 78
    return [rule, f"* {name} : {description}", rule, "",
            "* Typed out by analog/trim_gen.py, do not edit by hand.", ""]


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------

def array_lines():
    ports = " ".join(f"U{bit}" for bit in range(BITS))
    lines = banner("trim_array.sp", "unit PMOS mirrors of the trim DAC")
    lines += ["* VSS is the substrate tie ring around the well, with no device on it.", ""]
    lines.append(f".subckt trim_array VDDA VSS VBP {ports} UH")
    for bit in range(BITS):
        lines += ["", f"* Bit {bit}, {2 ** bit} units"]
        for index in range(2 ** bit):
            note = "unit, gm/ID 10" if index == 0 else ""
            lines.append(mos(f"XU{bit}_{index}", f"U{bit}", "VBP", "VDDA", "VDDA", "pmos",
                             UNIT_W, UNIT_L, note=note))
    lines += ["", "* Half-LSB unit, two units in series"]
    lines.append(mos("XUH_0", "uh_mid", "VBP", "VDDA", "VDDA", "pmos", UNIT_W, UNIT_L))
    lines.append(mos("XUH_1", "UH", "VBP", "uh_mid", "VDDA", "pmos", UNIT_W, UNIT_L, note="half of IUNIT"))
    lines += ["", "* Dummies, off"]
    for index in range(DUMMIES):
        lines.append(mos(f"XUD_{index}", "VDDA", "VDDA", "VDDA", "VDDA", "pmos", UNIT_W, UNIT_L))
    lines += ["", ".ends trim_array", ""]
    return lines


# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------

def switch_lines():
    units = " ".join(f"U{bit}" for bit in range(BITS))
    codes = " ".join(f"CODEN{bit}" for bit in range(BITS))
    lines = banner("trim_switch.sp", "cascodes and steering pairs of the trim DAC")
    lines += ["* CODEN is the complement of the code bit, from the interface inverters.", ""]
    lines.append(f".subckt trim_switch VDDA VSS VBPC {units} {codes} IMASTER")
    for bit in range(BITS):
        units_in_bit = 2 ** bit
        cascode_fingers = max(1, units_in_bit // 8)
        switch_w = max(0.5, 0.125 * units_in_bit)
        switch_fingers = max(1, units_in_bit // 16)
        lines += ["", f"* Bit {bit}"]
        lines.append(mos(f"XC{bit}", f"c{bit}", "VBPC", f"U{bit}", "VDDA", "pmos",
                         CASCODE_W * units_in_bit, CASCODE_L, cascode_fingers,
                         note="cascode, unit density" if bit == 0 else ""))
        lines.append(mos(f"XSON{bit}", "IMASTER", f"sel{bit}_n", f"c{bit}", "VDDA", "pmos",
                         switch_w, SWITCH_L, switch_fingers, note="steer to IMASTER" if bit == 0 else ""))
        lines.append(mos(f"XSOFF{bit}", "VSS", f"sel{bit}", f"c{bit}", "VDDA", "pmos",
                         switch_w, SWITCH_L, switch_fingers, note="steer to dump" if bit == 0 else ""))
        lines.append(mos(f"XIN{bit}", f"sel{bit}", f"CODEN{bit}", "VSS", "VSS", "nmos", 0.5, 0.13))
        lines.append(mos(f"XIP{bit}", f"sel{bit}", f"CODEN{bit}", "VDDA", "VDDA", "pmos", 0.8, 0.2))
        lines.append(mos(f"XBN{bit}", f"sel{bit}_n", f"sel{bit}", "VSS", "VSS", "nmos", 0.5, 0.13))
        lines.append(mos(f"XBP{bit}", f"sel{bit}_n", f"sel{bit}", "VDDA", "VDDA", "pmos", 0.8, 0.2))
    lines += ["", "* Wire load, estimated", "CWIM     IMASTER  VSS      80f", "", ".ends trim_switch", ""]
    return lines


def main():
    (HERE / "trim_array.sp").write_text("\n".join(array_lines()))
    (HERE / "trim_switch.sp").write_text("\n".join(switch_lines()))


if __name__ == "__main__":
    main()
