* Included by scripts/threshold_search.py, which sets code, charge (p.e.) and tfire.

* SUPPLY
vdd vdd 0 {vdd}

* CHANNEL ON THE TESTER
xtester in hit 0 vdd tester code={code}
xsipm in 0 fire sipm csipm=35p

* AVALANCHE
* A 2 V trapezoid is 200 fC, so the amplitude scales with the charge in p.e.
vfire fire 0 pulse(0 {2 * charge} {tfire} 50p 50p 50p 1)
