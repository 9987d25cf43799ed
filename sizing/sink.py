"""Sink, boost and bias sizing: regulated-cascode sink, folded boost amplifier, bias mirror and VCL driver."""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402
import kit  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
VDDA = {"tt": 3.3, "ss_cold": 3.0, "ss_hot": 3.0, "ff_cold": 3.6, "ff_hot": 3.6}
TEMP = {"tt": 27, "ss_cold": 0, "ss_hot": 85, "ff_cold": 0, "ff_hot": 85}
K_OVER_Q = 8.617e-5
AVT_N5 = 8.2e-3
AVT_P5 = 12.0e-3

I_REF = 1.0e-6
I_SINK = 5.0e-6
I_TAIL = 0.5e-6
I_FOLD = 0.8e-6
I_BIAS_UNIT = 0.25e-6
C_COLUMN = 2.5e-12
BIAS_BUDGET = 3.0e-6
BOOST_BUDGET = 1.5e-6
VREF_WINDOW = (0.15, 0.22)
M2_HEADROOM = 0.18
R_VCL = 80e3

SINK_UNIT = {"w": 5.0, "l": 2.0}
M2 = {"w": 20.0, "l": 1.0}
SWITCH = {"w": 10.0, "l": 0.5}
PAIR = {"w": 10.0, "l": 1.0}
FOLD = {"w": 4.0, "l": 2.0}
CASCODE = {"w": 2.0, "l": 0.5}
MIRROR = {"w": 2.0, "l": 1.0}
TAIL_UNIT = {"w": 4.0, "l": 4.0}
COMP_SIDE = 2.0
KICK_SIDE = {"ibn": 7.35, "vbp": 8.5, "vbn": 2.3, "vcn": 1.4, "xbias.gq": 2.0, "xbuf.vg": 4.9, "vg": 3.4}
VREF_TRIM_SIDE = 1.0
REST_RAIL = {"ibn": "vss", "vbp": "vdda", "vbn": "vss", "vcn": "vss", "vb": "vss", "xbias.gq": "vss", "xbuf.vg": "vss",
             "vg": "vss", "vref": "vss", "x": "vss"}
KICK_LANDING = 0.2
RAIL_OVERSHOOT = 0.3
KICK_SLEW = 100e-9
READ_TIME = 3.8e-6
ACTIVE_BUDGET = 14.5e-6
ACTIVE_NOW = 13.1e-6
REPLICA = {"w": 1.25, "l": 2.0}
FOLLOWER = {"w": 16.0, "l": 1.0}
VCL_PULL_UP = {"w": 20.0, "l": 0.575, "count": 10, "replica": 5}
VCL_PULL_DOWN = {"w": 20.0, "l": 2.0, "count": 4, "replica": 2}
I_VCL = 0.5e-6
I_VCL_REPLICA = 0.25e-6
BENCH_SF = {"w": 2.0, "l": 0.6}

BIAS_BRANCHES = {
    "vbp diode": 0.25e-6,
    "vbn diode": 0.5e-6,
    "buffer tail diode": 0.5e-6,
    "cascode gate vcn": 0.125e-6,
    "vref replica": 0.125e-6,
    "vref follower": 0.125e-6,
    "vcl replica": I_VCL_REPLICA,
    "vcl class ab pair": I_VCL,
}


# bench reference on a supply equal to vdda, and the blocks under test
REFERENCE_AND_BLOCKS = """iref pd 0 1u
xpd  pd pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo  iref pd sup sup sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsink  colm x vg ibn en enb 0 sink
xboost x vref vg vbp vbn vcn en enb vdda 0 boost
xbias  iref en enb ibn vbp vbn vcn vb vref vcl vdda 0 bias"""


def line(item, value, budget, met):
    print(f"  {item:<30} {value:<26} {budget:<34} {'met' if met else 'MISSED'}")


def thermal_voltage(corner):
    return K_OVER_Q * (TEMP[corner] + 273.15)


def pelgrom(avt, *areas):
    return avt * math.sqrt(sum(1.0 / a for a in areas))


# operating point of sink, boost and bias in the sink_sweep fixture at a 0.4 V column
def op_deck(corner):
    cells = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("sink", "boost", "bias"))
    vdd = VDDA[corner]
    devices = {"m1": "xsink.xm1a.msky130_fd_pr__nfet_g5v0d10v5", "m2": "xsink.xm2.msky130_fd_pr__nfet_g5v0d10v5",
               "pair": "xboost.xma.msky130_fd_pr__pfet_g5v0d10v5", "vcl": "xbias.xda.msky130_fd_pr__pfet_g5v0d10v5"}
    saves = " ".join(f"@m.{inst}[{p}]" for inst in devices.values() for p in ("gm", "gmbs", "vdsat", "cgg"))
    prints = "\n".join(f"print @m.{inst}[gm] @m.{inst}[gmbs] @m.{inst}[vdsat] @m.{inst}[cgg]" for inst in devices.values())
    return f"""sink sizing operating point
{kit.header(corner)}
{cells}
vdda vdda 0 {vdd}
vsup sup 0 {vdd}
ven  enx 0 {vdd}
venb enbx 0 0
ren  enx en 1k
renb enbx enb 1k
{REFERENCE_AND_BLOCKS}
xtb  vb vb 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.73 as=0.73 pd=5.58 ps=5.58
ccl  vcl 0 2.5p
vcol src 0 0.3
rcol src col 1k
vm   col colm 0
iload 0 vcl 0
.control
save all {saves}
dc vcol 0.3 0.4 0.05
alter vcol dc = 0.4
op
print v(col) v(x) v(vref) v(vg) v(vcl) i(vm) i(vdda)
{prints}
alter iload dc = 0.5u
op
let vcl_sink = v(vcl)
print vcl_sink
alter iload dc = -0.5u
op
let vcl_source = v(vcl)
print vcl_source
.endc
.end
"""


def simulate(corner):
    log = kit.run(op_deck(corner), Path(tempfile.mkdtemp(prefix=f"sink_{corner}_")))
    values = {}
    for name, value in re.findall(r"^\s*(\S+) = (\S+)$", log, re.M):
        values[name] = float(value)
    return values


def pick(values, instance, parameter):
    for key, value in values.items():
        if instance in key and key.endswith(f"[{parameter}]"):
            return value
    raise KeyError(f"{instance}[{parameter}] missing from the operating point")


def size(corner):
    n2 = gmid.load("nfet_g5v0d10v5", 2, corner)
    n1 = gmid.load("nfet_g5v0d10v5", 1, corner)
    p1 = gmid.load("pfet_g5v0d10v5", 1, corner)
    n05 = gmid.load("nfet_g5v0d10v5", 0.5, corner)
    nvt = gmid.load("nfet_03v3_nvt", BENCH_SF["l"], corner)
    ut = thermal_voltage(corner)
    print(f"{corner} ({VDDA[corner]} V, {TEMP[corner]} C)")

    unit = gmid.at_current(n2, I_REF, SINK_UNIT["w"])
    ceiling = float(np.max(n2["gm_id"][n2["id"] > 1e-12]))
    line("m0/m1 unit w/l", f"{SINK_UNIT['w']:g}/{SINK_UNIT['l']:g}, 5 units for m1",
         f"gm/id {unit['gm_id']:.1f}, 0.6 of its ceiling", unit["gm_id"] >= 0.6 * ceiling)

    m2 = gmid.at_current(n1, I_SINK, M2["w"])
    line("m2 w/l", f"{M2['w']:g}/{M2['l']:g}, vdsat {m2['vdsat'] * 1e3:.0f} mV",
         f"vdsat + 2 ut below {M2_HEADROOM} V", m2["vdsat"] + 2 * ut < M2_HEADROOM)

    pair = gmid.at_current(p1, I_TAIL / 2, PAIR["w"])
    fold = gmid.at_current(n2, I_FOLD, FOLD["w"])
    cascode = gmid.at_current(n05, I_FOLD - I_TAIL / 2, CASCODE["w"])
    mirror = gmid.at_current(p1, I_FOLD - I_TAIL / 2, MIRROR["w"])
    line("boost pair w/l", f"{PAIR['w']:g}/{PAIR['l']:g}, gm/id {pair['gm_id']:.1f}", "weak inversion, gm/id 15 or more",
         pair["gm_id"] >= 15)
    line("boost sinks w/l", f"{FOLD['w']:g}/{FOLD['l']:g}, gm/id {fold['gm_id']:.1f}", "", True)
    line("boost sinks, cascodes", f"{FOLD['w']:g}/{FOLD['l']:g}, {CASCODE['w']:g}/{CASCODE['l']:g}",
         f"cascode gm {cascode['gm_id'] * (I_FOLD - I_TAIL / 2) * 1e6:.1f} uS", True)
    boost_current = I_TAIL + 2 * I_FOLD
    line("boost current", f"{boost_current * 1e6:.2f} uA", f"{BOOST_BUDGET * 1e6:.1f} uA or less",
         boost_current <= BOOST_BUDGET + 1e-12)

    values = simulate(corner)
    gm_in = pick(values, "xboost.xma", "gm")
    gm2 = pick(values, "xsink.xm2", "gm") + pick(values, "xsink.xm2", "gmbs")
    c_vg = pick(values, "xsink.xm2", "cgg") + kit.mim(COMP_SIDE) + kit.mim(KICK_SIDE["vg"]) + 10e-15
    c_x = pick(values, "xsink.xm2", "cgg") + pick(values, "xboost.xma", "cgg") + 25e-15
    sf = gmid.at_current(nvt, I_SINK, BENCH_SF["w"])
    f_col = sf["gm"] * I_SINK / sf["id"] / (2 * math.pi * C_COLUMN)
    f_t = gm_in / (2 * math.pi * c_vg)
    f_x = gm2 / (2 * math.pi * c_x)
    line("compensation at vg", f"mim {COMP_SIDE:g} and kick {KICK_SIDE['vg']:g}, "
         f"{(kit.mim(COMP_SIDE) + kit.mim(KICK_SIDE['vg'])) * 1e15:.0f} fF",
         f"f_t {f_t / 1e6:.1f} MHz above f_col {f_col / 1e6:.1f} MHz", f_col < f_t)
    line("boost window top", f"f_x {f_x / 1e6:.0f} MHz", "f_t at most f_x / 3", f_t <= f_x / 3)
    line("boost mirror", f"{MIRROR['w']:g}/{MIRROR['l']:g}, f_t {mirror['ft'] / 1e6:.0f} MHz",
         "10 f_t or more", mirror["ft"] >= 10 * f_t)

    vref = values["v(vref)"]
    line("m1 saturation", f"{4 * ut * 1e3:.0f} mV (4 ut)", "30 mV or more below vref", 4 * ut <= vref - 0.03)
    line("vref replica, follower", f"{REPLICA['w']:g}/{REPLICA['l']:g} x2, {FOLLOWER['w']:g}/{FOLLOWER['l']:g}",
         f"vref {vref:.3f} V in 0.15 to 0.22 V", VREF_WINDOW[0] <= vref <= VREF_WINDOW[1])
    m2_vds = values["v(col)"] - values["v(x)"]
    line("m2 headroom at 0.4 V", f"{m2_vds:.3f} V", f"{M2_HEADROOM} V or more", m2_vds >= M2_HEADROOM)

    bias_current = sum(BIAS_BRANCHES.values())
    line("bias current", f"{bias_current * 1e6:.2f} uA", f"{BIAS_BUDGET * 1e6:.1f} uA or less",
         bias_current <= BIAS_BUDGET + 1e-12)
    vcl = values["v(vcl)"]
    r_sink = abs(values["vcl_sink"] - vcl) / 0.5e-6
    r_source = abs(values["vcl_source"] - vcl) / 0.5e-6
    line("vcl pull-up, pull-down", f"{VCL_PULL_UP['count']} x {VCL_PULL_UP['w']:g}/{VCL_PULL_UP['l']:g}, "
         f"{VCL_PULL_DOWN['count']} x {VCL_PULL_DOWN['w']:g}/{VCL_PULL_DOWN['l']:g}, vcl {vcl:.3f} V",
         f"{I_VCL * 1e6:.2f} uA quiescent", True)
    line("vcl sinking 0.5 uA", f"{r_sink / 1e3:.0f} kOhm", f"{R_VCL / 1e3:.0f} kOhm or less", r_sink <= R_VCL)
    line("vcl sourcing 0.5 uA", f"{r_source / 1e3:.0f} kOhm", f"{R_VCL / 1e3:.0f} kOhm or less", r_source <= R_VCL)

    # the level is half the sum of the four devices' offsets in the translinear loop
    up = VCL_PULL_UP["w"] * VCL_PULL_UP["l"]
    down = VCL_PULL_DOWN["w"] * VCL_PULL_DOWN["l"]
    sigma_vcl = 0.5 * math.sqrt(sum(pelgrom(avt, area * count) ** 2 for avt, area, count in (
        (AVT_N5, up, VCL_PULL_UP["count"]), (AVT_N5, up, VCL_PULL_UP["replica"]),
        (AVT_P5, down, VCL_PULL_DOWN["count"]), (AVT_P5, down, VCL_PULL_DOWN["replica"]))))
    line("vcl device sigma (pelgrom)", f"{sigma_vcl * 1e3:.2f} mV", "1.2 mV or less, bias chain not included",
         sigma_vcl <= 1.2e-3)
    sigma_pair = pelgrom(AVT_P5, PAIR["w"] * PAIR["l"], PAIR["w"] * PAIR["l"])
    line("boost pair offset sigma", f"{sigma_pair * 1e3:.1f} mV", "3 sigma inside the 50 mV margin",
         3 * sigma_pair <= 0.05)
    kick(corner, c_vg)
    print()


# start-up kick, every held gate at its rest clamp, en rising at 10 ns and falling at 3 us
def kick_deck(corner):
    cells = "".join((ROOT / "cells" / f"{name}.sp").read_text() for name in ("sink", "boost", "bias", "buf"))
    vdd = VDDA[corner]
    measures = "\n".join(f"meas tran land_{node.replace('.', '_')} find v({node}) at=30n\n"
                          f"meas tran op_{node.replace('.', '_')} find v({node}) at=3u" for node in KICK_SIDE)
    measures += "\n" + "\n".join(f"meas tran low_{node.replace('.', '_')} min v({node}) from=3u to=4u\n"
                                  f"meas tran high_{node.replace('.', '_')} max v({node}) from=3u to=4u\n"
                                  f"meas tran rest_{node.replace('.', '_')} find v({node}) at=4u" for node in REST_RAIL)
    return f"""sink sizing start-up kick
{kit.header(corner)}
{cells}
vdda vdda 0 {vdd}
vsup sup 0 {vdd}
ven  enx 0 pwl(0 0 10n 0 12n {vdd} 3u {vdd} 3.002u 0)
venb enbx 0 pwl(0 {vdd} 10n {vdd} 12n 0 3u 0 3.002u {vdd})
ren  enx en 1k
renb enbx enb 1k
{REFERENCE_AND_BLOCKS}
xbuf   s out vb en enb vdda 0 buf
vs   s 0 2.0
cout out 0 1p
ccl  vcl 0 2.5p
vcol src 0 1.5
rcol src col 1k
vm   col colm 0
.ic v(vcl)=0 v(xbias.gl)=0
.control
tran 0.5n 4u
{measures}
.endc
.end
"""


def kick(corner, c_vg):
    log = kit.run(kick_deck(corner), Path(tempfile.mkdtemp(prefix=f"kick_{corner}_")))
    values = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", log, re.M)}
    for node in KICK_SIDE:
        key = node.replace(".", "_")
        if f"land_{key}" not in values or f"op_{key}" not in values:
            raise RuntimeError(f"kick measure of {node} did not run")
        landed, op = values[f"land_{key}"], values[f"op_{key}"]
        name = node.replace("xbias.", "").replace("xbuf.", "buffer ")
        if node == "vg":
            slew = c_vg * abs(landed - op) / I_FOLD
            line("kick on vg", f"mim {KICK_SIDE[node]:g}, {kit.mim(KICK_SIDE[node]) * 1e15:.0f} fF, {landed:.3f} V",
                 f"{op:.3f} V, slewed to in {slew * 1e9:.0f} ns, {KICK_SLEW * 1e9:.0f} ns or less", slew <= KICK_SLEW)
            continue
        line(f"kick on {name}", f"mim {KICK_SIDE[node]:g}, {kit.mim(KICK_SIDE[node]) * 1e15:.0f} fF, "
             f"{landed:.3f} V", f"20 ns after en, within {KICK_LANDING} V of {op:.3f} V",
             abs(landed - op) <= KICK_LANDING)
    vdd = VDDA[corner]
    for node, rail in REST_RAIL.items():
        key = node.replace(".", "_")
        if any(f"{kind}_{key}" not in values for kind in ("low", "high", "rest")):
            raise RuntimeError(f"rest measure of {node} did not run")
        level = vdd if rail == "vdda" else 0.0
        past = max(-values[f"low_{key}"], values[f"high_{key}"] - vdd)
        line(f"rest of {node.replace('xbias.', '').replace('xbuf.', 'buffer ')}",
             f"{values[f'rest_{key}']:.3f} V, {past:.2f} V past a rail",
             f"at {rail}, {RAIL_OVERSHOOT} V or less past a rail at entry",
             abs(values[f"rest_{key}"] - level) <= 0.01 and past <= RAIL_OVERSHOOT)
    charge = (sum(kit.mim(side) for side in KICK_SIDE.values()) + kit.mim(VREF_TRIM_SIDE)) * vdd
    line("kick charge", f"{charge * 1e12:.2f} pC a read, {charge / READ_TIME * 1e6:.2f} uA",
         f"inside the {(ACTIVE_BUDGET - ACTIVE_NOW) * 1e6:.1f} uA left of the active budget",
         charge / READ_TIME <= ACTIVE_BUDGET - ACTIVE_NOW)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=CORNERS)
    args = parser.parse_args()
    for corner in args.corners:
        size(corner)


if __name__ == "__main__":
    main()
