* cmwin: common-mode window of the control pair; offset current only while the pump is active.
.subckt cmwin vp vn up dn cm_up cm_dn cm_hi cm_lo en ibias vwl vwh vdd vss
* vs = (F(vp) + F(vn))/2 from an NMOS follower on vp and a PMOS one on vn; each reference (vwh, vwl)
* goes through an equal follower pair, so the followers' offsets cancel.
* cm_hi when vs > vs(vwh), cm_lo when vs < vs(vwl); cm_dn = cm_hi AND (up OR dn), cm_up = cm_lo AND
* (up OR dn); en low: every follower and comparator off, every output 0. About 56 uA from vdd at tt.
* ---- enable inverter (minimum)
xie1 enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xie2 enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* W = 2 um: en low shorts the bias diode's gate to vss: every mirror off
xen1 ibias enb vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* ---- bias: 20 uA into the diode, 5 uA legs (W ratio 1:4)
* W = 8 um, L = 1 um: diode, VGS about 0.33 V at 20 uA
xnb ibias ibias vss vss sg13_lv_nmos w=8u l=1u ng=2
* W = 2 um: 5 uA into the PMOS diode
xnb1 pb ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
* W = 4 um, L = 1 um: PMOS diode at 5 uA
xpb pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* ---- signal followers, 5 uA each: NMOS on vp, weak inversion so its gm (about 100 uS) is near the
* PMOS follower's; PMOS on vn, bulk on vdd: its body effect cancels the NMOS follower's as vd grows
xfsn vdd vp s1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xbsn s1 ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xfsp vss vn s2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xbsp s2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
* summing resistors: rhigh, about 140 kohm each: at most 2 uA, under half the follower current
xrs1 s1 vs vss rhigh w=1u l=100u
xrs2 s2 vs vss rhigh w=1u l=100u
* ---- reference pair for vwh: identical followers and resistors
xfhn vdd vwh h1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xbhn h1 ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xfhp vss vwh h2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xbhp h2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrh1 h1 vh vss rhigh w=1u l=100u
xrh2 h2 vh vss rhigh w=1u l=100u
* ---- reference pair for vwl
xfln vdd vwl l1 vss sg13_lv_nmos w=4u l=0.5u ng=1
xbln l1 ibias vss vss sg13_lv_nmos w=2u l=1u ng=1
xflp vss vwl l2 vdd sg13_lv_pmos w=8u l=0.5u ng=2
xblp l2 pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1
xrl1 l1 vl vss rhigh w=1u l=100u
xrl2 l2 vl vss rhigh w=1u l=100u
* ---- comparator hi: + vs, - vh. NMOS pair W = 4 um, L = 0.5 um (input CM about 0.53 V,
* tail node about 0.25 V); tail 1.6:1 of the 5 uA legs -> 4 uA (W = 1.6 um); PMOS mirror
* load W = 2 um, L = 0.5 um
xth th ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xh1 dh1 vs th vss sg13_lv_nmos w=4u l=0.5u ng=1
xh2 oh vh th vss sg13_lv_nmos w=4u l=0.5u ng=1
xh3 dh1 dh1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xh4 oh dh1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
* second stage: PMOS equal to the load (2 uA at balance) into a 2 uA sink, balanced at zero input
* (no systematic offset); oh2 = NOT comp_hi
xh5 oh2 oh vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xh6 oh2 ibias vss vss sg13_lv_nmos w=0.8u l=1u ng=1
* holds oh2 high while en is low (no floating inverter input)
xhoff oh2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ---- comparator lo: + vl, - vs
xtl tl ibias vss vss sg13_lv_nmos w=1.6u l=1u ng=1
xl1 dl1 vl tl vss sg13_lv_nmos w=4u l=0.5u ng=1
xl2 ol vs tl vss sg13_lv_nmos w=4u l=0.5u ng=1
xl3 dl1 dl1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xl4 ol dl1 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xl5 ol2 ol vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1
xl6 ol2 ibias vss vss sg13_lv_nmos w=0.8u l=1u ng=1
xloff ol2 en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
* ---- logic, minimum-size static CMOS (PMOS 1 um, NMOS 0.5 um, L = 0.13 um); the first
* inverter after each comparator is long (L = 0.26 um) to keep its crossover current low
* hc = comp_hi, lc = comp_lo (inverters on the second stages' outputs)
xih1p hc oh2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xih1n hc oh2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
xil1p lc ol2 vdd vdd sg13_lv_pmos w=0.5u l=0.26u ng=1
xil1n lc ol2 vss vss sg13_lv_nmos w=0.3u l=0.26u ng=1
* hnb = NAND(hc, en) = NOT cm_hi
xnh1 hnb hc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnh2 hnb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnh3 hnb hc xh vss sg13_lv_nmos w=1u l=0.13u ng=1
xnh4 xh en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xoh1 cm_hi hnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoh2 cm_hi hnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* lnb = NAND(lc, en) = NOT cm_lo
xnl1 lnb lc vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnl2 lnb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xnl3 lnb lc xl vss sg13_lv_nmos w=1u l=0.13u ng=1
xnl4 xl en vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xol1 cm_lo lnb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xol2 cm_lo lnb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
* nud = NOR(up, dn) = NOT (up OR dn); NMOS 2 um: nud (about 25 fF drawn) falls within the
* in-lock pulse of about 150 ps
xu1 xu up vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xu2 nud dn xu vdd sg13_lv_pmos w=4u l=0.13u ng=2
xu3 nud up vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xu4 nud dn vss vss sg13_lv_nmos w=2u l=0.13u ng=1
* cm_dn = NOR(hnb, nud) = cm_hi AND (up OR dn); PMOS 6 um for the series pair: cm_dn (about 20 fF
* drawn, and the pump's switch gates) rises within the pulse
xd1 xd hnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xd2 cm_dn nud xd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xd3 cm_dn hnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xd4 cm_dn nud vss vss sg13_lv_nmos w=1u l=0.13u ng=1
* cm_up = NOR(lnb, nud) = cm_lo AND (up OR dn), as cm_dn
xp1 xp lnb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2
xp2 cm_up nud xp vdd sg13_lv_pmos w=6u l=0.13u ng=2
xp3 cm_up lnb vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xp4 cm_up nud vss vss sg13_lv_nmos w=1u l=0.13u ng=1
.ends cmwin
