import sys
from sheet import Sheet

s = Sheet()
for kind, net in [("ipin", "up"), ("ipin", "upb"), ("ipin", "dn"), ("ipin", "dnb"), ("ipin", "mode1"),
                  ("ipin", "mode0"), ("ipin", "trim4"), ("ipin", "trim3"), ("ipin", "trim2"), ("ipin", "trim1"),
                  ("ipin", "trim0"), ("iopin", "ibias"), ("iopin", "vfine_ref"), ("iopin", "vfine"),
                  ("iopin", "vdd"), ("iopin", "vss")]:
    s.port(kind, net)

NW, NL = "2u", "2u"
PW, PL = "4u", "2u"

# bias mirrors
s.rppd("RC", "ibias", "vbn", "0.5u", "19.2u", note="10 kohm sets the cascode gate 0.2 V above vbn")
s.mos("lv_nmos", "MNBC", "vbn", "ibias", "nbc", "vss", NW, NL, 32, "cascodes: this nmos has poor rout")
s.mos("lv_nmos", "MNB", "nbc", "vbn", "vss", "vss", NW, NL, 32,
      "32 cells of 0.625 uA, so the trim lands near codes 12 to 20")
s.mos("lv_nmos", "MNCC", "vbp", "ibias", "ncc", "vss", NW, NL, 16)
s.mos("lv_nmos", "MNC", "ncc", "vbn", "vss", "vss", NW, NL, 16, "half copy, 10 uA for the up diode")
s.mos("lv_pmos", "MPB", "vbp", "vbp", "vdd", "vdd", PW, PL, 16, "up diode, 16 cells")

# trim decode
for bit in range(5):
    s.cell("inv_1", f"xtrim{bit}", {"A": f"trim{bit}", "Y": f"trimb{bit}"})

# binary segments, 5 cells per unit so I_unit = 3.125 uA
for bit in range(5):
    m = 5 * 2 ** bit
    s.mos("lv_pmos", f"MPU{bit}", f"pu{bit}", "vbp", "vdd", "vdd", PW, PL, m,
          f"up segment {2 ** bit} units, gate never switched" if bit == 0 else None)
    s.mos("lv_pmos", f"MPT{bit}", "pup", f"trimb{bit}", f"pu{bit}", "vdd", f"{2 * 2 ** bit}u", "0.13u", 1,
          "drain switch, 20 mV at full current" if bit == 0 else None)
    s.mos("lv_nmos", f"MNDC{bit}", f"nc{bit}", "ibias", f"nd{bit}", "vss", NW, NL, m)
    s.mos("lv_nmos", f"MND{bit}", f"nd{bit}", "vbn", "vss", "vss", NW, NL, m,
          f"down segment {2 ** bit} units" if bit == 0 else None)
    s.mos("lv_nmos", f"MNT{bit}", "ndn", f"trim{bit}", f"nc{bit}", "vss", f"{0.6 * 2 ** bit:g}u", "0.13u", 1)
    s.mos("lv_pmos", f"MPTD{bit}", "vfine_ref", f"trim{bit}", f"pu{bit}", "vdd", f"{2 * 2 ** bit}u", "0.13u", 1,
          "an unused segment runs into vfine_ref, so no bias line is kicked on a trim change" if bit == 0 else None)
    s.mos("lv_nmos", f"MNTD{bit}", "vfine_ref", f"trimb{bit}", f"nc{bit}", "vss", f"{0.6 * 2 ** bit:g}u", "0.13u", 1)

# mode decode
s.cell("inv_1", "xmode1", {"A": "mode1", "Y": "mode1b"})
s.cell("inv_1", "xmode0", {"A": "mode0", "Y": "mode0b"})
s.cell("nor2_1", "xenable", {"A": "mode1", "B": "mode0b", "Y": "enable"})
s.cell("nor2_1", "xforce", {"A": "mode0", "B": "mode1b", "Y": "force"})
s.cell("inv_1", "xenableb", {"A": "enable", "Y": "enableb"})
s.cell("inv_1", "xforceb", {"A": "force", "Y": "forceb"})

# switch drivers
s.cell("a21oi_1", "xupd", {"A1": "up", "A2": "enable", "B1": "force", "Y": "up_dump"},
       "one gate and one inverter on every path")
s.cell("o21ai_1", "xupm", {"A1": "upb", "A2": "enableb", "B1": "forceb", "Y": "up_main"})
s.cell("a21oi_1", "xdnm", {"A1": "dn", "A2": "enable", "B1": "vss", "Y": "dn_main"})
s.cell("o21ai_1", "xdnd", {"A1": "dnb", "A2": "enableb", "B1": "vdd", "Y": "dn_dump"},
       "down keeps dumping in forced up, so vfine_ref nets zero")
s.cell("inv_4", "xsw_up", {"A": "up_dump", "Y": "sw_up"})
s.cell("inv_4", "xsw_upb", {"A": "up_main", "Y": "sw_upb"})
s.cell("inv_4", "xsw_dn", {"A": "dn_main", "Y": "sw_dn"})
s.cell("inv_4", "xsw_dnb", {"A": "dn_dump", "Y": "sw_dnb"})

# current steering, idle current goes to vfine_ref
s.mos("lv_pmos", "MSU", "vfine", "sw_upb", "pup", "pup", "16u", "0.13u", 1, "own well on pup, no body effect")
s.mos("lv_pmos", "MSUD", "vfine_ref", "sw_up", "pup", "pup", "16u", "0.13u", 1, "dump keeps pup near vfine")
s.mos("lv_pmos", "MDU", "vfine", "sw_up", "vfine", "vdd", "8u", "0.13u", 1, "half-size dummy cancels feedthrough")
s.mos("lv_nmos", "MSD", "vfine", "sw_dn", "ndn", "vss", "8u", "0.13u", 1, "30 mV at 200 uA")
s.mos("lv_nmos", "MSDD", "vfine_ref", "sw_dnb", "ndn", "vss", "8u", "0.13u", 1)
s.mos("lv_nmos", "MDD", "vfine", "sw_dnb", "vfine", "vss", "4u", "0.13u", 1, "half-size dummy")

# ripple filter
s.rppd("R1", "vfine_ref", "vfine", "2u", "22.88u", note="3.0 kohm, forced up reaches 0.29 V at trim 31, in compliance at every corner")
s.cmim("C3", "vfine", "vss", "42u", "42u", note="2.65 pF, pole 20 MHz with R1")

# wire loads
s.wire("vfine", "15f")
s.wire("vfine_ref", "15f")
s.wire("pup", "3f")
s.wire("ndn", "3f")
s.wire("vbp", "6f", "vdd")
s.wire("ibias", "6f")
for net in ["sw_up", "sw_upb", "sw_dn", "sw_dnb"]:
    s.wire(net, "3f")

sys.stdout.write(s.text())
