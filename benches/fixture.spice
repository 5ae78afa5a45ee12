* Tester side of the channel benches.

* CODE WORD
* Each bit from a logic-level source through 1 kOhm, as a register output would drive it.
.subckt codeword code5 code4 code3 code2 code1 code0 level=1.2 code=5
vb5 d5 0 {level * (floor(code / 32) - 2 * floor(code / 64))}
vb4 d4 0 {level * (floor(code / 16) - 2 * floor(code / 32))}
vb3 d3 0 {level * (floor(code / 8) - 2 * floor(code / 16))}
vb2 d2 0 {level * (floor(code / 4) - 2 * floor(code / 8))}
vb1 d1 0 {level * (floor(code / 2) - 2 * floor(code / 4))}
vb0 d0 0 {level * (code - 2 * floor(code / 2))}
rb5 d5 code5 1k
rb4 d4 code4 1k
rb3 d3 code3 1k
rb2 d2 code2 1k
rb1 d1 code1 1k
rb0 d0 code0 1k
.ends codeword

* TEST-CHARGE LEVEL
* The tester's tp level, referred to the channel's vss, through 50 Ohm.
.subckt tplevel tp level=25m
vtp drive 0 {level}
rtp drive tp 50
.ends tplevel

* TESTER PINS
* iref, the code word, the large-SiPM setting bit, the tp level and the inject line's 100 Ohm
* for one channel. Decks that open a loop inside the channel wire these pins to frontend or
* frontend_open.
.subckt tester_pins tp inject code5 code4 code3 code2 code1 code0 iref inject_drive vdd large
+ code=5 tp_level=25m supply={vdd} large_bit=0
iref vdd iref 10u
xcode code5 code4 code3 code2 code1 code0 codeword level={supply} code={code}
vlarge large_drive 0 {supply * large_bit}
rlarge large_drive large 1k
xtp tp tplevel level={tp_level}
rinject inject_drive inject 100
.ends tester_pins

* TESTER
* The channel and its input pad on the tester's pins. inject_drive is the tester's inject
* source ahead of the 100 Ohm. Decks that inject nothing tie it to 0.
.subckt tester in hit inject_drive vdd code=5 tp_level=25m supply={vdd} large_bit=0
xpins tp inject code5 code4 code3 code2 code1 code0 iref inject_drive vdd large tester_pins
+ code={code} tp_level={tp_level} supply={supply} large_bit={large_bit}
xchannel in tp inject code5 code4 code3 code2 code1 code0 hit iref vdd 0 large channel
xpad in vdd 0 inpad
.ends tester
