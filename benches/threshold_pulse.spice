* Included by scripts/threshold_search.py, which sets code, charge (p.e.) and tfire.

* SUPPLY AND REFERENCE
vdd vdd 0 {vdd}
iref vdd iref 10u

* TESTER
xcode code5 code4 code3 code2 code1 code0 codeword level={vdd} code={code}
xtp tp tplevel
vinject inject_drive 0 0
rinject inject_drive inject 100

* CHANNEL
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 channel
xpad in vdd 0 inpad
xsipm in 0 fire sipm csipm=35p

* AVALANCHE
* A 2 V trapezoid is 200 fC, so the amplitude scales with the charge in p.e.
vfire fire 0 pulse(0 {2 * charge} {tfire} 50p 50p 50p 1)
