"""Make a diagnostic variant: python3 variant.py SRC NAME KEY; KEY picks edits of cells.spice (diagnosis only)."""
import sys, subprocess
from pathlib import Path
src, name, key = sys.argv[1], sys.argv[2], sys.argv[3]
subprocess.run(["python3", str(Path(__file__).parent / "mkdeck.py"), src, name], check=True)
p = Path(__file__).resolve().parents[2] / "build" / "psr_diagnosis" / name / "cells.spice"
c = p.read_text()
DC = dict(vb_in=1.1696, vb_buf=1.1589, vtail=0.3908, sgate=0.3902, fsink=0.5681, bufsink=0.2829, vdd=1.58)
DC.update(eval(open(Path(__file__).parent / "dc.txt").read()))
import os
if os.environ.get("DCFILE"): DC.update(eval(open(os.environ["DCFILE"]).read()))
def rep(old, new):
    global c
    assert c.count(old) == 1, old
    c = c.replace(old, new)
E = {}
E["base"] = []
E["vb_in_clean"] = [("xin_resistor in_top vb_in gnd", "xin_resistor in_top vb_in_x gnd"), ("xin_cap vb_in gnd", f"vclean_in vb_in gnd dc {DC['vb_in']}\nxin_cap vb_in_x gnd")]
E["vb_buf_clean"] = [("xbuf_resistor buf_top vb_buf gnd", "xbuf_resistor buf_top vb_buf_x gnd"), ("xbuf_cap vb_buf gnd", f"vclean_buf vb_buf gnd dc {DC['vb_buf']}\nxbuf_cap vb_buf_x gnd")]
E["vtail_clean"] = [("xtail_resistor ref vtail gnd", "xtail_resistor ref vtail_x gnd"), ("xtail_cap vtail gnd", f"vclean_tail vtail gnd dc {DC['vtail']}\nxtail_cap vtail_x gnd")]
E["sgate_clean"] = [("xgate_resistor vtail sink_gate gnd", "xgate_resistor vtail sink_gate_x gnd"), ("xgate_cap sink_gate gnd", f"vclean_sg sink_gate gnd dc {DC['sgate']}\nxgate_cap sink_gate_x gnd")]
def replica(inst, drain, vd, cap):
    # the sink's current taken from a copy whose drain sits at its mean voltage, copied into the drain by a cccs
    return [(f"{inst} {drain} ", f"v{inst}_rep {drain}_rep gnd dc {vd}\nf{inst}_copy {drain} gnd v{inst}_rep -1\nc{inst}_fixed {drain} gnd {cap}\n{inst} {drain}_rep ")]
E["fsink_ideal_drain"] = replica("xsink_p", "sink_p", DC["fsink"], "230f") + replica("xsink_n", "sink_n", DC["fsinkn"], "230f")
E["buftail_ideal_drain"] = replica("xtail", "sink vtail gnd gnd sg13_lv_nmos w=400u".split()[0], DC["bufsink"], "100f")
E["intail_ideal_drain"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=832u", f"vxtail_rep sink_rep gnd dc {DC['insink']}\nfxtail_copy sink gnd vxtail_rep -1\ncxtail_fixed sink gnd 200f\nxtail sink_rep vtail gnd gnd sg13_lv_nmos w=832u")]
E["loads_clean"] = [("xload_p vcc collector_p", f"vclean_load vclean gnd dc {DC['vdd']}\nxload_p vclean collector_p"), ("xload_n vcc collector_n", "xload_n vclean collector_n")]
E["buftail_ideal_drain"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u", f"vxtail_rep sink_rep gnd dc {DC['bufsink']}\nfxtail_copy sink gnd vxtail_rep -1\ncxtail_fixed sink gnd 100f\nxtail sink_rep vtail gnd gnd sg13_lv_nmos w=400u")]
E["bufload_clean"] = [("xlp vcc out_p coil", f"vclean_bl vclean gnd dc {DC['vdd']}\nxlp vclean out_p coil"), ("xln vcc out_n", "xln vclean out_n"), ("xrp vcc out_p", "xrp vclean out_p"), ("xrn vcc out_n", "xrn vclean out_n")]
E["follow_clean"] = [(f"xfollow_{s}{k} vcc ", f"xfollow_{s}{k} vclean ") for s in "pn" for k in range(1,7)] + [("xfollow_p1 vclean", f"vclean_f vclean gnd dc {DC['vdd']}\nxfollow_p1 vclean")]
def scale(line_old, f, l):
    import re
    def sc(m):
        return f"{m.group(1)}={float(m.group(2))*f:.6g}{m.group(3)}"
    new = re.sub(r"\b(w|ad|as|pd|ps)=([0-9.]+)([a-z])", sc, line_old)
    new = re.sub(r"ng=(\d+)", lambda m: f"ng={round(int(m.group(1))*f)}", new)
    return re.sub(r"l=1.5u", f"l={l}u", new)
for s_ in "pn":
    line = [x for x in c.splitlines() if x.startswith(f"xsink_{s_} ")][0]
    E.setdefault("fsink_L3", []).append((line, scale(line, 2, 3)))
    E.setdefault("fsink_L2", []).append((line, scale(line, 4/3, 2)))
    E.setdefault("fsink_L2w", []).append((line, scale(line, 1.5, 2)))
E["gatecap40"] = [("xgate_cap sink_gate gnd cap_cmim w=115.4u l=115.4u", "xgate_cap sink_gate gnd cap_cmim w=163.2u l=163.2u")]
E["buftail_L1"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=434.28u", "xtail sink vtail gnd gnd sg13_lv_nmos w=800u l=1u ng=80 ad=136p as=142.8p pd=827.2u ps=868.56u")]
E["bufrb1k"] = [("xrbp vb_buf base_p gnd rppd w=0.5u l=3.58u", "xrbp vb_buf base_p gnd rppd w=0.5u l=1.65u"), ("xrbn vb_buf base_n gnd rppd w=0.5u l=3.58u", "xrbn vb_buf base_n gnd rppd w=0.5u l=1.65u")]
for s_ in "pn":
    line = [x for x in c.splitlines() if x.startswith(f"xsink_{s_} ")][0]
    E.setdefault("fsink_w105", []).append((line, scale(line, 1.05, 1.5)))
    E.setdefault("fsink_w095", []).append((line, scale(line, 0.95, 1.5)))
E["intail_w090"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=832u", "xtail sink vtail gnd gnd sg13_lv_nmos w=748.8u")]
def low_passed_replica(g, drain, dev):
    # a copy of the sink whose drain follows the low-passed drain voltage
    return f"""e{g}lpin {g}lpin gnd {drain} gnd 1
r{g}lp {g}lpin {g}lp 1k
c{g}lp {g}lp gnd 159f
e{g}ad {g}ad gnd {g}lp gnd 1
v{g}a {g}ad {g}a 0
x{g}repa {g}a sink_gate gnd gnd {dev}
"""
def cancel(inst, drain, vd):
    line = [x for x in c.splitlines() if x.startswith(f"{inst} ")][0]
    dev = line.split(None, 5)[5]
    g = f"{inst}_"
    add = low_passed_replica(g, drain, dev) + f"""v{g}b {g}b gnd dc {vd}
x{g}repb {g}b sink_gate gnd gnd {dev}
f{g}ia gnd {drain} v{g}a 1
f{g}ib {drain} gnd v{g}b -1
"""
    return [(line, line + "\n" + add)]
def fixedcap(inst, drain, cap):
    line = [x for x in c.splitlines() if x.startswith(f"{inst} ")][0]
    dev = line.split(None, 5)[5]
    g = f"{inst}_"
    new = low_passed_replica(g, drain, dev) + f"""f{g}ia {drain} gnd v{g}a 1
c{g}fixed {drain} gnd {cap}"""
    return [(line, new)]
E["fsink_cancel_gds"] = cancel("xsink_p", "sink_p", DC["fsink"]) + cancel("xsink_n", "sink_n", DC["fsinkn"])
E["fsink_fixedcap"] = fixedcap("xsink_p", "sink_p", "230f") + fixedcap("xsink_n", "sink_n", "230f")
import re as _re
for rs, f in ((4, 1.5), (6, 1.8), (3, 1.3), (5, 1.6), (5, 1.7), (4, 1.4), (4, 1.6)):
    for s_ in "pn":
        line = [x for x in c.splitlines() if x.startswith(f"xsink_{s_} ")][0]
        new = scale(line, f, 1.5).replace(f"sink_gate gnd gnd", f"sink_gate src_{s_} gnd")
        E.setdefault(f"rs{rs}_w{f}", []).append((line, new + f"\nrdegen_{s_} src_{s_} gnd {rs}"))
for n in (3, 4, 5):
    E[f"fol{n}"] = [(f"xfollow_{s_}{k} vcc", f"*xfollow_{s_}{k} vcc") for s_ in "pn" for k in range(n + 1, 7)]
E["fol8"] = [("xfollow_p6 vcc collector_p out_p gnd npn13G2 nx=1", "xfollow_p6 vcc collector_p out_p gnd npn13G2 nx=1\nxfollow_p7 vcc collector_p out_p gnd npn13G2 nx=1\nxfollow_p8 vcc collector_p out_p gnd npn13G2 nx=1"), ("xfollow_n6 vcc collector_n out_n gnd npn13G2 nx=1", "xfollow_n6 vcc collector_n out_n gnd npn13G2 nx=1\nxfollow_n7 vcc collector_n out_n gnd npn13G2 nx=1\nxfollow_n8 vcc collector_n out_n gnd npn13G2 nx=1")]
for name, side in (("shunt30", "4.42u"), ("shunt45", "5.43u"), ("shunt25", "4.03u")):
    E[name] = [(f"xshunt_{s_} out_{s_} sink_{s_} cap_cmim w=4.95u l=4.95u", f"xshunt_{s_} out_{s_} sink_{s_} cap_cmim w={side} l={side}") for s_ in "pn"]
E["buftail_w090"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u", "xtail sink vtail gnd gnd sg13_lv_nmos w=360u")]
E["buftail_w110"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u", "xtail sink vtail gnd gnd sg13_lv_nmos w=440u")]
E["bufrb700"] = [("xrbp vb_buf base_p gnd rppd w=0.5u l=3.58u", "xrbp vb_buf base_p gnd rppd w=0.5u l=0.88u"), ("xrbn vb_buf base_n gnd rppd w=0.5u l=3.58u", "xrbn vb_buf base_n gnd rppd w=0.5u l=0.88u")]
E["buftail_L2"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=434.28u", "xtail sink vtail gnd gnd sg13_lv_nmos w=968u l=2u ng=97 ad=164.56p as=168.0p pd=1000.9u ps=1021.0u")]
E["buftail_L1.5"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=434.28u", "xtail sink vtail gnd gnd sg13_lv_nmos w=760u l=1.5u ng=76 ad=129.2p as=132.6p pd=786u ps=806u")]
E["bufoff_up"] = [("xbuf_offset buf_top buf_base gnd rppd w=1u l=17.15u", "xbuf_offset buf_top buf_base gnd rppd w=1u l=19.3u")]
for s_ in "pn":
    line = [x for x in c.splitlines() if x.startswith(f"xsink_{s_} ")][0]
    E.setdefault("fsink_L0.5", []).append((line, f"xsink_{s_} sink_{s_} sink_gate gnd gnd sg13_lv_nmos w=464.8u l=0.5u ng=46 ad=88.3p as=90.4p pd=482u ps=493u"))
    E.setdefault("fsink_L0.75", []).append((line, f"xsink_{s_} sink_{s_} sink_gate gnd gnd sg13_lv_nmos w=558.7u l=0.75u ng=55 ad=106p as=108.6p pd=580u ps=593u"))
for s_ in "pn":
    line = [x for x in c.splitlines() if x.startswith(f"xsink_{s_} ")][0]
    E.setdefault("fsink_L3c", []).append((line, f"xsink_{s_} sink_{s_} sink_gate gnd gnd sg13_lv_nmos w=1536.7u l=3u ng=152 ad=292p as=298.6p pd=1594u ps=1630u"))
    E.setdefault("fsink_L4c", []).append((line, f"xsink_{s_} sink_{s_} sink_gate gnd gnd sg13_lv_nmos w=1956.5u l=4u ng=194 ad=371.7p as=380p pd=2030u ps=2075u"))
E["buftail_L1c"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=434.28u", "xtail sink vtail gnd gnd sg13_lv_nmos w=563.8u l=1u ng=56 ad=95.8p as=98.6p pd=583u ps=598u")]
E["buftail_L0.75c"] = [("xtail sink vtail gnd gnd sg13_lv_nmos w=400u l=0.5u ng=40 ad=68p as=71.4p pd=413.6u ps=434.28u", "xtail sink vtail gnd gnd sg13_lv_nmos w=477.1u l=0.75u ng=48 ad=81.1p as=83.5p pd=493u ps=506u")]
E["rb700_a2"] = [(f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=1.65u", f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=0.88u") for s_ in "pn"]
E["gatecap60_a2"] = [("xgate_cap sink_gate gnd cap_cmim w=163.2u l=163.2u", "xgate_cap sink_gate gnd cap_cmim w=200u l=200u")]
E["rb13_a2"] = [(f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=1.65u", f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=2.23u") for s_ in "pn"]
E["tl075_a2"] = [("w=563.8u l=1u ng=56 ad=95.85p as=98.47p pd=583.1u ps=598.1u", "w=477.1u l=0.75u ng=48 ad=81.1p as=83.5p pd=493u ps=506u")]
E["rb12_a2"] = [(f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=1.65u", f"xrb{s_} vb_buf base_{s_} gnd rppd w=0.5u l=2.04u") for s_ in "pn"]
E["cc52"] = [(f"xc{s_} in_{s_} base_{s_} cap_cmim w=5.72u l=5.72u", f"xc{s_} in_{s_} base_{s_} cap_cmim w=5.835u l=5.835u") for s_ in "pn"]
for k in key.split("+"):
  for old, new in E[k]:
    rep(old, new)
p.write_text(c)
