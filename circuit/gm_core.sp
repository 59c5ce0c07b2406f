* ============================================================================
* gm_core.sp   drawn core: four filter transconductors and two CMFBs
* ============================================================================

.subckt gm_core inp inn n1p n1n outp outn pg ns vcasn vcm
+ ib_g1 ib_g2 ib_g3a ib_g3b ib_c1 ib_c2 vdd vss

* transconductors
XG1  inp  inn  n1p  n1n  pg ns cmc1 vcasn ib_g1  vdd vss gm_cell
XG2  n1p  n1n  outp outn pg ns cmc2 vcasn ib_g2  vdd vss gm_cell
XG3A outp outn n1n  n1p  pg ns cmc1 vcasn ib_g3a vdd vss gm_cell
XG3B outp outn outn outp pg ns cmc2 vcasn ib_g3b vdd vss gm_cell

* common-mode loops
XCM1 n1p  n1n  cmc1 vcm ib_c1 vdd vss cmfb
XCM2 outp outn cmc2 vcm ib_c2 vdd vss cmfb

.ends gm_core
