#!/usr/bin/env python3
"""Write one pump-with-drivers deck: python3 gen.py name corner temp [key=value ...]"""
import os
import sys

# Refuse without the kit, which ngspice finds through $PDK_ROOT when the deck runs
if not os.environ.get("PDK_ROOT"):
    sys.exit("gen.py: PDK_ROOT is not set, so the sky130A models can't be found")

name, corner, temp = sys.argv[1:4]
opt = dict(vin=0.6, fclk=10e6, duty=0.5, iload=2e-6, cstage="3p", cout="10p",
           tstop=100e-6, ramp=0, unit_n=1.0, unit_p=2.0, taper="1,4,16,64",
           extra=1.0, cgnd=0, clkstop="", vout0=0, skewfin=1.0, cbot=0)
for kv in sys.argv[4:]:
    k, v = kv.split("=")
    opt[k] = v
taper = [float(x) for x in str(opt["taper"]).split(",")]
vin = float(opt["vin"]); tstop = float(opt["tstop"]); per = 1/float(opt["fclk"])
duty = float(opt["duty"])

lines = [f"{name}: Dickson chain with complementary inverter-chain drivers", "",
         f".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice {corner}",
         f".temp {temp}", ".options num_threads=1", "",
         ".subckt inv in out vdd vss size=1",
         f"Xn out in vss vss sky130_fd_pr__nfet_01v8_lvt w={{{opt['unit_n']}*size}} l=0.15 ad={{0.29*{opt['unit_n']}*size}} as={{0.29*{opt['unit_n']}*size}} pd={{2*({opt['unit_n']}*size+0.29)}} ps={{2*({opt['unit_n']}*size+0.29)}}",
         f"Xp out in vdd vdd sky130_fd_pr__pfet_01v8_lvt w={{{opt['unit_p']}*size}} l=0.35 ad={{0.29*{opt['unit_p']}*size}} as={{0.29*{opt['unit_p']}*size}} pd={{2*({opt['unit_p']}*size+0.29)}} ps={{2*({opt['unit_p']}*size+0.29)}}",
         ".ends", ""]

# supplies: pump input and driver supply split so driver power is seen apart
ramp = float(opt["ramp"])
if ramp > 0:
    lines += [f"Vin vin 0 pwl(0 0 {ramp} {vin})", f"Vdrv vdrv 0 pwl(0 0 {ramp} {vin})"]
else:
    lines += [f"Vin vin 0 {vin}", f"Vdrv vdrv 0 {vin}"]

# clock of VIN amplitude, from its own source so its power is counted
if opt["clkstop"] == "low":
    lines += ["Bclksrc clkraw 0 v=0"]
elif opt["clkstop"] == "high":
    lines += ["Bclksrc clkraw 0 v=v(vdrv)"]
else:
    lines += [f"Vsq sq 0 pulse(0 1 0 0.5n 0.5n {duty*per-0.5e-9} {per})",
              "Bclksrc clkraw 0 v=v(sq)*v(vdrv)"]
lines += ["Vclk clkraw clk 0", ""]

# PHI1 chain, even count of inversions
prev = "clk"
for i, m in enumerate(taper):
    out = "phi1" if i == len(taper)-1 else f"a{i}"
    mm = m*float(opt["skewfin"]) if i == len(taper)-1 else m
    lines.append(f"XA{i} {prev} {out} vdrv 0 inv size={mm}")
    prev = out
# PHI2 chain, one extra inversion in front
lines.append(f"XB {'clk'} b_ 0 0 inv size={opt['extra']}".replace(" 0 0 inv", " vdrv 0 inv"))
prev = "b_"
for i, m in enumerate(taper):
    out = "phi2" if i == len(taper)-1 else f"b{i}"
    lines.append(f"XB{i} {prev} {out} vdrv 0 inv size={m}")
    prev = out
lines.append("")

# optional grounded load standing in for the bottom plates
if float(opt["cgnd"]) > 0:
    lines += [f"Cg1 phi1 0 {opt['cgnd']}", f"Cg2 phi2 0 {opt['cgnd']}"]
if float(opt["cbot"]) > 0:
    lines += [f"Cb1 phi1 0 {opt['cbot']}", f"Cb2 phi2 0 {opt['cbot']}"]

# chain with isolated p-well on the feeding node
lines += [".subckt diode feed next",
          "Xd feed feed next feed sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58",
          ".ends"]
nodes = ["vin"] + [f"n{k}" for k in range(1, 9)] + ["vout"]
for k in range(9):
    lines.append(f"XD{k} {nodes[k]} {nodes[k+1]} diode")
for k in range(1, 9):
    lines.append(f"C{k} n{k} {'phi1' if k % 2 else 'phi2'} {opt['cstage']}")
lines.append(f"Cout vout 0 {opt['cout']}")
if opt["clkstop"] and float(opt["vout0"]) > 0:
    lines.append(f"Vforce vout 0 {opt['vout0']}")
else:
    lines.append(f"Bload vout 0 i={{{opt['iload']}*min(1, max(0, v(vout)/0.1))}}")
lines.append("")

# both-high and both-low markers
h = vin/2
lines += ["Bhh hh 0 v=u(v(phi1)-0.5*v(vdrv))*u(v(phi2)-0.5*v(vdrv))",
          "Bll ll 0 v=u(0.5*v(vdrv)-v(phi1))*u(0.5*v(vdrv)-v(phi2))", ""]

t0 = tstop - 10e-6
tl = tstop - 10*per
meas = [f"vout_avg avg v(vout) from={t0} to={tstop}",
        f"ripple pp v(vout) from={tstop-2e-6} to={tstop}",
        f"pin avg pwin from={t0} to={tstop}",
        f"pdrv avg pwdrv from={t0} to={tstop}",
        f"pclk avg pwclk from={t0} to={tstop}",
        f"both_high integ v(hh) from={tl} to={tstop}",
        f"both_low integ v(ll) from={tl} to={tstop}",
        f"phi1_max max v(phi1) from={tl} to={tstop}",
        f"phi1_min min v(phi1) from={tl} to={tstop}",
        f"phi2_max max v(phi2) from={tl} to={tstop}",
        f"phi2_min min v(phi2) from={tl} to={tstop}",
        f"vmax_n8 max v(n8) from={t0} to={tstop}"]
for p in ("phi1", "phi2"):
    for d in ("rise", "fall"):
        for lvl in (20, 50, 80):
            meas.append(f"{p}_{d}{lvl} when v({p})={lvl/100*vin} {d}=1 td={tl}")
lines += [f".tran 0.5n {tstop} 0 1n", "", ".control", "set num_threads=1", "run", "let pwin = -v(vin)*i(vin)", "let pwdrv = -v(vdrv)*i(vdrv)", "let pwclk = v(clk)*i(vclk)",
] + ["meas tran " + m for m in meas] + [
          "let vf = 0.9*vout_avg", "meas tran t90 when v(vout)=$&vf rise=1",
          "let eff = vout_avg*{}/(pin+pdrv+pclk)".format(opt['iload']),
          "let drvshare = pdrv/(pin+pdrv+pclk)", "print eff drvshare",
          "wrdata {}.dat v(clk) v(phi1) v(phi2) v(n1) v(n2) v(n7) v(n8) v(vout)".format(name),
          "let phi1_rise = 2*(phi1_rise80-phi1_rise50)", "let phi2_rise = 2*(phi2_rise80-phi2_rise50)",
          "let phi1_fall = 2*(phi1_fall20-phi1_fall50)", "let phi2_fall = 2*(phi2_fall20-phi2_fall50)",
          "let skew_clkrise = phi2_fall50-phi1_rise50", "let skew_clkfall = phi2_rise50-phi1_fall50",
          "let overlap_per_period = both_high/10", "let dead_per_period = both_low/10",
          "print phi1_rise phi1_fall phi2_rise phi2_fall skew_clkrise skew_clkfall overlap_per_period dead_per_period", ".endc", "", ".end"]
open(name + ".sp", "w").write("\n".join(lines) + "\n")
