* Whole channel on transistors, for the model's comparison. scripts/model_scan.py includes
* this after the corner's header and cells, and sets code, the avalanche amplitude fire
* (2 V is one photo-electron), the tp level and inject_high (0, or vdd to inject) with start.
* For the large-SiPM setting it sets large and csipm after it.

.include spice/channel.spice
.include benches/sipm.spice
.include benches/fixture.spice
.param large=0
.param csipm=35p

vdd vdd 0 {vdd}
xtester in hit inject_drive vdd tester code={code} tp_level={tp_level} large_bit={large}
* tester's inject line, 1 ns edge
vinject inject_drive 0 pwl(0 0 {start} 0 {start + 1n} {inject_high})
* avalanche with 50 ps edges and top
vfire fire 0 pwl(0 0 {start} 0 {start + 50p} {fire} {start + 100p} {fire} {start + 150p} 0)
xsipm in 0 fire sipm csipm={csipm}
