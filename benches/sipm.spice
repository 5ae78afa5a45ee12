* SiPM network after the TOFPET2 paper ("TOFPET2: a high-performance ASIC for time and
* amplitude measurements of SiPM signals in time-of-flight applications", section 2, table 1).
* One firing cell, the other N - 1 cells lumped, and the grid capacitance Cg.
* 35p: N = 394, Cg = 0.74 pF. 320p: N = 3600, Cg = 6.8 pF (table 1), Cg scaled with N for 35p.
* v(fire) drives the avalanche across the firing cell's Cd at 1 mA per V, so a 2 V trapezoid
* with 50 ps edges and 50 ps top delivers 200 fC.

.subckt sipm cathode anode fire csipm=35p
.param ncells = {csipm > 100p ? 3600 : 394}
.param cgrid = {csipm > 100p ? 6.8p : 0.74p}
.param cd = 80f
.param cq = 7f
.param rq = 160k

* FIRING CELL
rq1 cathode cell rq
cq1 cathode cell cq
cd1 cell anode cd
gaval cell anode fire 0 1m

* LUMPED CELLS
rqn cathode rest {rq / (ncells - 1)}
cqn cathode rest {cq * (ncells - 1)}
cdn rest anode {cd * (ncells - 1)}

* GRID
cg cathode anode cgrid
.ends sipm

* BOND PAD
* The kit's 2 kV ESD diodes to both rails, and 1 pF for the pad metal and the package.
.subckt inpad pad vdd vss
xesd_vdd vdd pad vss diodevdd_2kv
xesd_vss vdd pad vss diodevss_2kv
cpad pad vss 1p
.ends inpad
