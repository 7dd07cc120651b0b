#!/usr/bin/env python3
"""Design run: the core's DC current at ct = 0.27 and 0.33 V (vp = ct + 0.40 V), operating
point, and its parts: the reference NMOS's current, the 5 kohm's current, the replica's,
the tail's, the regulation's error r - tf."""
import os, pathlib, sys
ROOT = pathlib.Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT))
from tias import spice  # noqa: E402

work = pathlib.Path(os.environ["SIGNOFF_DIR"])
lines = ["* core dc parts", f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"',
         "vdd vdd 0 dc {vdd}",
         "xbias ib_vco ib_ctl ib_pump ib_cmw ib_lim ib_div2 ib_out vicp vwl vwh thh_p thh_n thl_p thl_n vps vns vdd 0 bias",
         "vct ct 0 dc 0.3", "evp vp 0 ct 0 1", "vvp vp2 vp 0.4",
         "vb0 b0 0 dc {vdd}", "vb1 b1 0 dc {vdd}", "vb2 b2 0 dc 0",
         "xvco tank_p tank_n ct ib_vco vdd 0 vco", "xcoil tank_p tank_n ct 0 coil",
         "xvar tank_p tank_n vp2 0 varactor", "xbank tank_p tank_n b0 b1 b2 vdd 0 bank",
         ".options rshunt=1e10", ".control"]
cts = [float(x) for x in os.environ.get("TIAS_CTS", "0.21 0.27 0.33").split()]
for ct in cts:
    lines += [f"alter vct dc = {ct}", "op",
              "let ict = i(vct)*1e3", "let imn = @n.xvco.xmn.nsg13_lv_nmos[ids]*1e6",
              "let imr = @n.xvco.xmr.nsg13_lv_pmos[ids]*1e6", "let imt = @n.xvco.xmt.nsg13_lv_pmos[ids]*1e3",
              "let e = (v(xvco.r)-v(xvco.tf))*1e3", "let vds = v(vdd)-v(xvco.tail)", "let s = v(xvco.s)*1e3",
              f'echo "ct {ct} ict $&ict imn $&imn imr $&imr imt $&imt e_mv $&e vds $&vds s_mv $&s"']
lines += [".endc", ".end", ""]
log = spice.run(work, "core_dc2", "\n".join(lines))
print("\n".join(l for l in log.split("\n") if l.startswith("ct ")))
