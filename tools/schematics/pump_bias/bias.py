import sys
from sheet import Sheet

s = Sheet()
OUTS_LV = ["ibias_cp", "ibias_tvc"]
OUTS_HV = ["ibias_ring", "ibias_dac", "ibias_div2", "ibias_c2c_out", "ibias_c2c_fb"]
for net in OUTS_LV + OUTS_HV:
    s.port("opin", net)
for net in ["vrefp", "vrefn", "vfine_ref"]:
    s.port("opin", net)
for net in ["vcml", "vdd", "vss"]:
    s.port("iopin", net)

NW, NL = "2u", "2u"
PW, PL = "4u", "2u"
HW, HL = "16u", "2u"

# constant-gm core
s.mos("lv_pmos", "MP1", "vcn", "vbp", "vdd", "vdd", PW, PL, 16, "16 cells of 1.25 uA, weak inversion")
s.rppd("RC", "vcn", "vbn", "0.5u", "19.2u", note="10 kohm lifts the cascode gate 0.2 V")
s.mos("lv_nmos", "MN1C", "vbn", "vcn", "n1", "vss", NW, NL, 8, "cascode, lv nmos rout is poor")
s.mos("lv_nmos", "MN1", "n1", "vbn", "vss", "vss", NW, NL, 8, "2.5 uA a cell, weak inversion")
s.mos("lv_pmos", "MP2", "vbp", "vbp", "vdd", "vdd", PW, PL, 16)
s.mos("lv_nmos", "MN2C", "vbp", "vcn", "n2", "vss", NW, NL, 8)
s.mos("lv_nmos", "MN2", "n2", "vbn", "ns", "vss", NW, NL, 32, "K = 4")
s.rppd("RS", "ns", "nsr", "1u", "6.79u", note="half rppd, half rsil: 1.6e-3/K offsets the PTAT core")
s.rppd("RSS", "nsr", "vss", "0.5u", "131.6u", model="rsil", note="1.8 kohm rsil")

# start-up
s.mos("lv_pmos", "MPS", "start", "vss", "vdd", "vdd", "0.5u", "20u", 1, "weak pull-up, under 1 uA")
s.mos("lv_nmos", "MNS", "start", "vbn", "vss", "vss", "1u", "1u", 1, "releases once vbn is up")
s.mos("lv_nmos", "MNI", "vbp", "start", "vcn", "vss", "2u", "0.5u", 1, "pulls vbp down, lifts vcn, off once vcn is up")

# output pmos line
s.mos("lv_nmos", "MNO", "no", "vbn", "vss", "vss", NW, NL, 8)
s.mos("lv_nmos", "MNOC", "vbo", "vcn", "no", "vss", NW, NL, 8, "copy keeps the gate load off the core loop")
s.mos("lv_pmos", "MPOD", "vbo", "vbo", "vdd", "vdd", PW, PL, 16)

# vdd-domain outputs
for net in OUTS_LV:
    s.mos("lv_pmos", f"MPO_{net}", net, "vbo", "vdd", "vdd", PW, PL, 16,
          "same cell and bias as MPOD" if net == "ibias_cp" else None)

# level shift to vcml
s.mos("lv_nmos", "MNH", "nh", "vbn", "vss", "vss", NW, NL, 8)
s.mos("lv_nmos", "MNHC", "nhc", "vcn", "nh", "vss", NW, NL, 8)
s.mos("hv_nmos", "MNHV", "vch", "vdd", "nhc", "vss", "20u", "0.5u", 1, "takes the vcml swing off the lv pair")
s.rppd("RH", "vbh", "vch", "0.5u", "28.9u", note="15 kohm, 0.3 V for the hv cascode")
s.mos("hv_pmos", "MPHC", "vbh", "vch", "hx", "vcml", HW, HL, 1, "low-voltage cascode mirror")
s.mos("hv_pmos", "MPH", "hx", "vbh", "vcml", "vcml", HW, HL, 1, "20 uA near 1.1 V")

# vcml-domain outputs
for net in OUTS_HV:
    s.mos("hv_pmos", f"MPO_{net}", f"h_{net}", "vbh", "vcml", "vcml", HW, HL, 1)
    s.mos("hv_pmos", f"MPOC_{net}", net, "vch", f"h_{net}", "vcml", HW, HL, 1,
          "cascode holds 0.1% from 0.3 to 1.0 V" if net == "ibias_ring" else None)

# reference ladder
s.rppd("RL3", "vdd", "tap_p", "0.5u", "77.57u", note="40 kohm, ladder of 10 kohm units")
s.rppd("RL2", "tap_p", "tap_f", "0.5u", "58.11u", note="30 kohm")
s.rppd("RL1", "tap_f", "tap_n", "0.5u", "19.19u", note="10 kohm")
s.rppd("RL0", "tap_n", "vss", "0.5u", "77.57u", note="40 kohm")
s.cmim("CTF", "tap_f", "vss", "25.8u", "25.8u", note="1 pF, tap settles in 30 ns")
s.cmim("CTP", "tap_p", "vss", "25.8u", "25.8u", note="1 pF")
s.cmim("CTN", "tap_n", "vss", "25.8u", "25.8u", note="1 pF")


def pmos_input_buffer(tag, tap, out, source_cells, sink_cells):
    first = tag == "F"
    s.mos("lv_pmos", f"MP{tag}T", f"{tag}_tail", "vbo", "vdd", "vdd", PW, PL, 4, "5 uA tail" if first else None)
    s.mos("lv_pmos", f"MP{tag}1", f"{tag}_d", out, f"{tag}_tail", "vdd", "10u", "1u", 1,
          "pmos pair, inputs of 0.4 and 0.5 V" if first else None)
    s.mos("lv_pmos", f"MP{tag}2", f"{tag}_o", tap, f"{tag}_tail", "vdd", "10u", "1u", 1)
    s.mos("lv_nmos", f"MN{tag}D", f"{tag}_d", f"{tag}_d", "vss", "vss", "1u", "1u", 2)
    s.mos("lv_nmos", f"MN{tag}M", f"{tag}_o", f"{tag}_d", "vss", "vss", "1u", "1u", 2)
    s.mos("lv_nmos", f"MN{tag}O", out, f"{tag}_o", "vss", "vss", "1u", "1u", sink_cells,
          "sink, same density as the load" if first else None)
    s.mos("lv_pmos", f"MP{tag}S", out, "vbo", "vdd", "vdd", "4u", "1u", source_cells,
          f"{source_cells * 2.35:.0f} uA source" + (", short to keep vbo light" if first else ""))
    s.rppd(f"R{tag}Z", f"{tag}_o", f"{tag}_z", "0.5u", "3.8u", note="2 kohm nulling resistor" if first else None)
    s.cmim(f"C{tag}C", f"{tag}_z", out, "31.6u", "31.6u", note="1.5 pF miller" if first else None)


def nmos_input_buffer(tag, tap, out, cells_out):
    s.mos("lv_nmos", f"MN{tag}T", f"{tag}_tail", "vbn", "vss", "vss", NW, NL, 2, "5 uA tail")
    s.mos("lv_nmos", f"MN{tag}1", f"{tag}_d", out, f"{tag}_tail", "vss", "4u", "1u", 1, "nmos pair for 0.8 V")
    s.mos("lv_nmos", f"MN{tag}2", f"{tag}_o", tap, f"{tag}_tail", "vss", "4u", "1u", 1)
    s.mos("lv_pmos", f"MP{tag}D", f"{tag}_d", f"{tag}_d", "vdd", "vdd", "2u", "1u", 1)
    s.mos("lv_pmos", f"MP{tag}M", f"{tag}_o", f"{tag}_d", "vdd", "vdd", "2u", "1u", 1)
    s.mos("lv_pmos", f"MP{tag}O", out, f"{tag}_o", "vdd", "vdd", "2u", "1u", cells_out // 2,
          "source, same density as the load")
    s.mos("lv_nmos", f"MN{tag}S", out, "vbn", "vss", "vss", NW, NL, cells_out // 2, "sink")
    s.rppd(f"R{tag}Z", f"{tag}_o", f"{tag}_z", "0.5u", "3.8u")
    s.cmim(f"C{tag}C", f"{tag}_z", out, "31.6u", "31.6u")


# buffers
pmos_input_buffer("F", "tap_f", "vfine_ref", 80, 150)
pmos_input_buffer("N", "tap_n", "vrefn", 16, 30)
nmos_input_buffer("P", "tap_p", "vrefp", 32)
for net in ["vfine_ref", "vrefn", "vrefp"]:
    s.cmim(f"CD_{net}", net, "vss", "81.6u", "81.6u",
           note="10 pF, a 64 fC CDAC kick moves it 6 mV" if net == "vrefp" else None)

# wire loads
for net in ["vbp", "vbo", "vbn", "vcn", "vbh", "vch"]:
    s.wire(net, "10f")
for net in OUTS_LV + OUTS_HV:
    s.wire(net, "20f")
for net in ["vrefp", "vrefn", "vfine_ref"]:
    s.wire(net, "30f")

sys.stdout.write(s.text())
