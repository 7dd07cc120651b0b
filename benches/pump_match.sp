pump_match: up/dn current match of the pump (DC), window off, trim nominal
* cells: pump
* Two copies of the pump, one with up held on and one with dn held on, each with its own bias, output
* ammeters, vp = vcm + vd/2 and vn = vcm - vd/2 at vcm 0.50 V, vd swept 0.12 to 0.66 V.
* I_up = into vn plus out of vp (up copy), I_dn = into vp plus out of vn (dn copy);
* mismatch = |I_up - I_dn| over their mean; prints the worst over the sweep as mismatch_pct.
vdd vdd 0 dc {vdd}
vvd vd 0 dc 0.12
evp vp 0 vol = '0.5 + v(vd)/2'
evn vn 0 vol = '0.5 - v(vd)/2'
ven en 0 dc {vdd}
vt0 trim0 0 dc 0
vt1 trim1 0 dc 0
vt2 trim2 0 dc 0
vt3 trim3 0 dc {vdd}
vcmu cm_up 0 dc 0
vcmd cm_dn 0 dc 0
vhi hi 0 dc {vdd}
* up held on
iibu vdd ibu dc 20u
vicu icu 0 dc {0.2*vdd}
ricu icu vicu 10k
xu hi 0 0 hi vpu vnu trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibu vicu vdd 0 pump
vapu vpu vp dc 0
vanu vnu vn dc 0
* dn held on
iibd vdd ibd dc 20u
vicd icd 0 dc {0.2*vdd}
ricd icd vicd 10k
xd 0 hi hi 0 vpd vnd trim0 trim1 trim2 trim3 en 0 cm_up cm_dn ibd vicd vdd 0 pump
vapd vpd vp dc 0
vand vnd vn dc 0
.control
set noaskquit
dc vvd 0.12 0.66 0.09
let iu = (i(vanu) - i(vapu))*1e6
let id = (i(vapd) - i(vand))*1e6
let mm = 100*abs(iu - id)/((iu + id)/2)
print v(vd) iu id mm
let worst = vecmax(mm)
echo "mismatch_pct = $&worst"
.endc
.end
