* lna24_s1 schematic-level run: bias by a reference mirror, S21 at 24 GHz and collector currents
* Run by tests/s1_schematic.test from a run folder holding the kit's .spiceinit, with PDK=ihp-sg13g2.
* Test-bench parts (sources, bias tees, DC blocks, the reference current) are ideal; the cell is not.
.lib cornerHBT.lib hbt_typ
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include ../../models/spirals.lib
.include lna24_s1.spice
.param iref = 1.6m
.param vb2 = 1.85
.param vcc = 2.2
* spiral T1's metal-to-substrate capacitance, stated in doc/lna24_s1_first_cut.md (18.4 fF), half at each end
CSUBA xdut.c1 0 9.2f
CSUBB xdut.x 0 9.2f
XDUT in out vb2 0 lna24_s1
* reference: diode-connected copy of Q1 fed by iref, base node reaches Q1 through a bias tee
IREF 0 ref {iref}
XQR ref ref 0 0 npn13G2 Nx=2
LBT1 ref in 1u
CBLK1 p1 in 1u
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
VB2 vb2 0 {vb2}
VCC vcc 0 {vcc}
LBT2 vcc out 1u
CBLK2 out p2 1u
V2 p2 0 dc 0 ac 0 portnum 2 z0 50
.control
op
let ic1 = @q.xdut.xq1.qnpn13g2[ic]
let ic2 = @q.xdut.xq2.qnpn13g2[ic]
echo "ic1 = $&ic1"
echo "ic2 = $&ic2"
sp lin 3 23e9 25e9
let s21db = db(s_2_1)
let s21_24 = s21db[1]
echo "s21_db_24g = $&s21_24"
.endc
.end
