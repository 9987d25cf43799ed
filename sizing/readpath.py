"""Read path sizing: pixel follower and select, CDS capacitors and switches, output buffer."""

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

K_BOLTZMANN = 1.380649e-23
AVT_N5 = 8.2e-3
AVT_P5 = 12.0e-3
MIM_MISMATCH = 4.7e-3

VDDA = {"tt": 3.3, "ss_cold": 3.0, "ss_hot": 3.0, "ff_cold": 3.6, "ff_hot": 3.6}
TEMP = {"tt": 27, "ss_cold": 0, "ss_hot": 85, "ff_cold": 0, "ff_hot": 85}

I_SINK = 5.0e-6
C_COLUMN = 2.0e-12 + 0.35e-12
I_VB = 0.5e-6
C_LOAD = 1.0e-12
R_VCL = 80e3

SF = {"w": 0.42, "l": 0.9}
SEL = {"w": 10.0, "l": 0.5}
FD_MIM = {"w": 1.0, "l": 1.0}
FD_WIRE = 0.5e-15
C1_SIDE = 29.3
C2_SIDE = 12.7
CP_ESTIMATE = 60e-15
CLAMP = {"w": 1.5, "l": 0.5}
SAMPLE = {"w": 0.6, "l": 0.5}
TAIL_RATIO = 9 / 2
PAIR = {"w": 32.0, "l": 4.0}
LOAD = {"w": 4.0, "l": 8.0}


def line(item, value, budget, met):
    print(f"  {item:<34} {value:<24} {budget:<34} {'met' if met else 'MISSED'}")


def at_vgs(table, vgs):
    index = int(np.argmin(np.abs(table["vgs"] - vgs)))
    return {name: float(table[name][index]) for name in table.dtype.names}


def body_table(device, length, corner, vsb, root):
    work = Path(root) / "work" / corner / f"{device}_L{length:g}_vsb{vsb:g}"
    return gmid.sweep(device, length, corner, work, vsb=vsb)


def as_rows(table):
    names = list(table)
    data = np.array([table[name] for name in names]).T
    rows = np.zeros(len(data), dtype=[(name, float) for name in names + ["id_w", "gm_id"]])
    for i, name in enumerate(names):
        rows[name] = data[:, i]
    rows["id_w"] = rows["id"] / gmid.WIDTH
    rows["gm_id"] = np.where(rows["id"] > 0, rows["gm"] / np.maximum(rows["id"], 1e-30), 0.0)
    return rows


def pixel(corner, root):
    vdda = VDDA[corner]
    follower = gmid.at_current(as_rows(body_table("nfet_03v3_nvt", SF["l"], corner, 1.5, root)), I_SINK, SF["w"])
    select = gmid.at_current(as_rows(body_table("nfet_g5v0d10v5", SEL["l"], corner, 1.8, root)), I_SINK, SEL["w"])
    reset = gmid.at_current(as_rows(body_table("nfet_g5v0d10v5", 0.5, corner, 2.4, root)), 1e-9, 0.42)
    gm = follower["gm_id"] * I_SINK
    tau = C_COLUMN / gm
    c_gate = follower["cgg"] / gmid.WIDTH * SF["w"]
    junctions = 0.3e-15
    c_fd = kit.MIM_PER_UM2 * (FD_MIM["w"] + kit.MIM_EDGE_UM) * (FD_MIM["l"] + kit.MIM_EDGE_UM) + FD_WIRE + c_gate + junctions
    bootstrap = c_gate / c_fd
    knee = vdda - select["vgs"]
    dark = vdda - reset["vgs"] - follower["vgs"]
    slew = 0.7 * C_COLUMN / I_SINK
    residual = I_SINK / gm * math.exp(-(1.4e-6 - slew) / tau)
    print(f"pixel follower nvt w={SF['w']} l={SF['l']}, select w={SEL['w']} l={SEL['l']}, fd mim "
          f"{FD_MIM['w']}x{FD_MIM['l']} ({corner})")
    line("follower vgs at 5 ua, vsb 1.5 v", f"{follower['vgs']:.2f} V", "keeps the select in triode", True)
    line("follower gm/id, gm", f"{follower['gm_id']:.1f}, {gm * 1e6:.1f} uS", "", True)
    line("column time constant (gm alone)", f"{tau * 1e9:.0f} ns", "follower time constant 50 ns", tau <= 50e-9)
    line("error 1 us after tx falls", f"{residual * 1e3:.1e} mV", "settling 0.5 mV at 1 us", residual <= 0.5e-3)
    line("gate share of fd", f"{bootstrap:.2f} of {c_fd * 1e15:.1f} fF", "bootstrap k/(1-k) 0.3 or less",
         bootstrap / (1 - bootstrap) <= 0.3)
    line("dark column, reset at 1 nA", f"{dark:.2f} V", f"select saturates at {knee:.2f} V", dark < knee)


def cds(corner):
    temp = TEMP[corner] + 273.15
    c1 = kit.mim(C1_SIDE)
    c2 = kit.mim(C2_SIDE)
    gain = c1 / (c1 + c2 + CP_ESTIMATE)
    ktc_sample = math.sqrt(K_BOLTZMANN * temp / c2)
    ktc_clamp = math.sqrt(K_BOLTZMANN * temp / (c1 + c2))
    gain_sigma = MIM_MISMATCH * math.sqrt(1 / (C1_SIDE + kit.MIM_EDGE_UM) ** 2 + 1 / (C2_SIDE + kit.MIM_EDGE_UM) ** 2)
    print(f"cds c1 {C1_SIDE} um, c2 {C2_SIDE} um ({corner})")
    line("c1, c2", f"{c1 * 1e12:.3f}, {c2 * 1e12:.3f} pF", "c2 0.3 pF or more", c2 >= 0.3e-12)
    line("c1 + c2", f"{(c1 + c2) * 1e12:.2f} pF", "2.5 pF or less", c1 + c2 <= 2.5e-12)
    line("gain c1/(c1+c2+cp), cp 60 fF", f"{gain:.3f}", "0.8 or more", gain >= 0.8)
    line("gain sigma from mim mismatch", f"{gain_sigma * 100:.3f} %", "", True)
    line("kT/C sample, clamp", f"{ktc_sample * 1e6:.0f}, {ktc_clamp * 1e6:.0f} uV", "inside 500 uV",
         math.hypot(ktc_sample, ktc_clamp) < 500e-6)
    return c1, c2


def switches(corner, c1, c2):
    vdda = VDDA[corner]
    vcl = 2.1
    nmos = gmid.load("nfet_g5v0d10v5", 0.5, corner)
    pmos = gmid.load("pfet_g5v0d10v5", 0.5, corner)
    # triode conductance at a small drop equals the saturated gm at the same overdrive
    g_clamp = (at_vgs(nmos, vdda - vcl)["gm"] * CLAMP["w"] + at_vgs(pmos, vcl)["gm"] * CLAMP["w"]) / gmid.WIDTH
    g_sample = (at_vgs(nmos, vdda - vcl)["gm"] * SAMPLE["w"] + at_vgs(pmos, vcl)["gm"] * SAMPLE["w"]) / gmid.WIDTH
    tau_clamp = (R_VCL + 1 / g_clamp) * (c1 + c2 + CP_ESTIMATE)
    tau_sample = (1 / g_sample) * c2 * c1 / (c1 + c2)
    cox = at_vgs(nmos, 2.5)["cgg"] / (gmid.WIDTH * 0.5) * 1e12
    area = SAMPLE["w"] * SAMPLE["l"]
    sigma_n = cox * 1e-12 * area * AVT_N5 / math.sqrt(area) / 2 / c2
    sigma_p = cox * 1e-12 * area * AVT_P5 / math.sqrt(area) / 2 / c2
    injection = math.hypot(sigma_n, sigma_p)
    print(f"switches clamp w={CLAMP['w']}, sample w={SAMPLE['w']}, l=0.5, transmission gates ({corner})")
    line("clamp on resistance at vcl 2.1 v", f"{1 / g_clamp / 1e3:.1f} kOhm", "", True)
    line("clamp time constant with 80 kOhm", f"{tau_clamp * 1e9:.0f} ns", "200 ns or less", tau_clamp <= 200e-9)
    line("sample time constant", f"{tau_sample * 1e9:.1f} ns", "well under the 1 us settle", tau_sample < 100e-9)
    line("sample injection sigma (pelgrom)", f"{injection * 1e3:.3f} mV", "switch injection 1.5 mV sigma",
         injection <= 1.5e-3)


def buffer(corner):
    nmos = gmid.load("nfet_g5v0d10v5", PAIR["l"], corner)
    pmos = gmid.load("pfet_g5v0d10v5", LOAD["l"], corner)
    tail = TAIL_RATIO * I_VB
    half = tail / 2
    pair = gmid.at_current(nmos, half, PAIR["w"])
    load = gmid.at_current(pmos, half, LOAD["w"])
    gm_pair = pair["gm_id"] * half
    gm_load = load["gm_id"] * half
    ugf = gm_pair / (2 * math.pi * (C_LOAD + 20e-15))
    c_mirror = 2 * load["cgg"] / gmid.WIDTH * LOAD["w"] + 10e-15
    mirror_pole = gm_load / (2 * math.pi * c_mirror)
    # the mirror's pole comes with a zero at twice its frequency
    pm = 90 - math.degrees(math.atan(ugf / mirror_pole)) + math.degrees(math.atan(ugf / (2 * mirror_pole)))
    sigma_pair = math.sqrt(2) * AVT_N5 / math.sqrt(PAIR["w"] * PAIR["l"])
    sigma_load = math.sqrt(2) * AVT_P5 / math.sqrt(LOAD["w"] * LOAD["l"]) * gm_load / gm_pair
    sigma = math.hypot(sigma_pair, sigma_load)
    print(f"buffer pair w={PAIR['w']} l={PAIR['l']}, load w={LOAD['w']} l={LOAD['l']}, tail 9:2 ({corner})")
    line("tail current", f"{tail * 1e6:.2f} uA", "buffer 3.0 uA or less", tail <= 3e-6)
    line("pair gm/id, load gm/id", f"{pair['gm_id']:.1f}, {load['gm_id']:.1f}", "", True)
    line("unity-gain frequency, 1 pF", f"{ugf / 1e6:.2f} MHz", "", True)
    line("mirror pole", f"{mirror_pole / 1e6:.1f} MHz", "", True)
    line("phase margin estimate", f"{pm:.0f} deg", "60 deg or more", pm >= 60)
    line("offset sigma, pair and load", f"{sigma_pair * 1e3:.2f}, {sigma_load * 1e3:.2f} mV", "", True)
    line("offset sigma (pelgrom)", f"{sigma * 1e3:.2f} mV", "buffer 2.0 mV sigma", sigma <= 2.0e-3)


SAMPLED_DECK = """sampled dark read of the cds and buffer
{header}
.option seed={seed}
.include {root}/cells/cds.sp
.include {root}/cells/buf.sp
vdda vdda 0 {vdd}
vcol cols 0 1.8
rcol cols col 10k
vvcl vcls 0 2.1
rvcl vcls vcl 80k
vshr shrs 0 pwl(0 0 600n 0 602n {vdd} 1800n {vdd} 1802n 0)
vshrb shrbs 0 pwl(0 {vdd} 600n {vdd} 602n 0 1800n 0 1802n {vdd})
vshs shss 0 pwl(0 0 600n 0 602n {vdd} 3400n {vdd} 3402n 0)
vshsb shsbs 0 pwl(0 {vdd} 600n {vdd} 602n 0 3400n 0 3402n {vdd})
r1 shrs shr 1k
r2 shrbs shrb 1k
r3 shss shs 1k
r4 shsbs shsb 1k
vbench vbench 0 {vdd}
ivb pg 0 0.5u
xmref pg pg vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout vb pg vbench vbench sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
ven ens 0 {vdd}
ren ens en 1k
venb enbs 0 0
renb enbs enb 1k
ccol col 0 2p
xcds col vcl s shr shrb shs shsb vdda 0 cds
xbuf s out vb en enb vdda 0 buf
cload out 0 1p
.control
tran 2n 3700n
meas tran vout find v(out) at=3690n
meas tran vs find v(s) at=3690n
meas tran vvcl find v(vcl) at=3690n
let sample_mv = (vs - vvcl)*1e3
let buffer_mv = (vout - vs)*1e3
echo "sample_mv = $&sample_mv"
echo "buffer_mv = $&buffer_mv"
.endc
.end
"""


def sampled(count):
    root = Path(__file__).resolve().parent.parent
    header = kit.header("tt").replace("MC_MM_SWITCH=0", "MC_MM_SWITCH=1")
    injection, offset = [], []
    for seed in range(1, count + 1):
        log = kit.run(SAMPLED_DECK.format(header=header, seed=seed, root=root, vdd=VDDA["tt"]),
                      tempfile.mkdtemp(prefix="readpath_"))
        values = dict(re.findall(r"^(\w+_mv) = ([-+0-9.eE]+)", log, re.M))
        if "sample_mv" not in values or "buffer_mv" not in values:
            raise RuntimeError(f"seed {seed}: a measure did not run")
        injection.append(float(values["sample_mv"]))
        offset.append(float(values["buffer_mv"]))
    injection, offset = np.array(injection), np.array(offset)
    total = injection + offset
    print(f"sampled dark read, {count} seeds at tt")
    line("switch injection mean, sigma", f"{injection.mean():.2f}, {injection.std(ddof=1):.3f} mV",
         "switch injection 1.5 mV sigma", injection.std(ddof=1) <= 1.5)
    line("buffer offset mean, sigma", f"{offset.mean():.2f}, {offset.std(ddof=1):.3f} mV",
         "buffer 2.0 mV sigma", offset.std(ddof=1) <= 2.0)
    line("out minus vcl sigma", f"{total.std(ddof=1):.3f} mV", "limit 3 mV without trim", total.std(ddof=1) <= 3.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--corners", nargs="+", default=["tt", "ss_hot", "ff_hot"])
    parser.add_argument("--gmid", default="build/gmid")
    parser.add_argument("--sampled", type=int, default=0, help="seeds of a sampled dark read at tt")
    args = parser.parse_args()
    for corner in args.corners:
        if corner not in VDDA:
            parser.error(f"unknown corner {corner}")
        pixel(corner, args.gmid)
        c1, c2 = cds(corner)
        switches(corner, c1, c2)
        buffer(corner)
        print()
    if args.sampled:
        sampled(args.sampled)


if __name__ == "__main__":
    main()
