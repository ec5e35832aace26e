* 100 tap buffers for the mismatch draws
.include "header.spice"
.include "tap_buffer.sp"

Vdd vdd 0 {vdd}
Vin in 0 0
X0 in out0 vdd 0 tap_buffer
X1 in out1 vdd 0 tap_buffer
X2 in out2 vdd 0 tap_buffer
X3 in out3 vdd 0 tap_buffer
X4 in out4 vdd 0 tap_buffer
X5 in out5 vdd 0 tap_buffer
X6 in out6 vdd 0 tap_buffer
X7 in out7 vdd 0 tap_buffer
X8 in out8 vdd 0 tap_buffer
X9 in out9 vdd 0 tap_buffer
X10 in out10 vdd 0 tap_buffer
X11 in out11 vdd 0 tap_buffer
X12 in out12 vdd 0 tap_buffer
X13 in out13 vdd 0 tap_buffer
X14 in out14 vdd 0 tap_buffer
X15 in out15 vdd 0 tap_buffer
X16 in out16 vdd 0 tap_buffer
X17 in out17 vdd 0 tap_buffer
X18 in out18 vdd 0 tap_buffer
X19 in out19 vdd 0 tap_buffer
X20 in out20 vdd 0 tap_buffer
X21 in out21 vdd 0 tap_buffer
X22 in out22 vdd 0 tap_buffer
X23 in out23 vdd 0 tap_buffer
X24 in out24 vdd 0 tap_buffer
X25 in out25 vdd 0 tap_buffer
X26 in out26 vdd 0 tap_buffer
X27 in out27 vdd 0 tap_buffer
X28 in out28 vdd 0 tap_buffer
X29 in out29 vdd 0 tap_buffer
X30 in out30 vdd 0 tap_buffer
X31 in out31 vdd 0 tap_buffer
X32 in out32 vdd 0 tap_buffer
X33 in out33 vdd 0 tap_buffer
X34 in out34 vdd 0 tap_buffer
X35 in out35 vdd 0 tap_buffer
X36 in out36 vdd 0 tap_buffer
X37 in out37 vdd 0 tap_buffer
X38 in out38 vdd 0 tap_buffer
X39 in out39 vdd 0 tap_buffer
X40 in out40 vdd 0 tap_buffer
X41 in out41 vdd 0 tap_buffer
X42 in out42 vdd 0 tap_buffer
X43 in out43 vdd 0 tap_buffer
X44 in out44 vdd 0 tap_buffer
X45 in out45 vdd 0 tap_buffer
X46 in out46 vdd 0 tap_buffer
X47 in out47 vdd 0 tap_buffer
X48 in out48 vdd 0 tap_buffer
X49 in out49 vdd 0 tap_buffer
X50 in out50 vdd 0 tap_buffer
X51 in out51 vdd 0 tap_buffer
X52 in out52 vdd 0 tap_buffer
X53 in out53 vdd 0 tap_buffer
X54 in out54 vdd 0 tap_buffer
X55 in out55 vdd 0 tap_buffer
X56 in out56 vdd 0 tap_buffer
X57 in out57 vdd 0 tap_buffer
X58 in out58 vdd 0 tap_buffer
X59 in out59 vdd 0 tap_buffer
X60 in out60 vdd 0 tap_buffer
X61 in out61 vdd 0 tap_buffer
X62 in out62 vdd 0 tap_buffer
X63 in out63 vdd 0 tap_buffer
X64 in out64 vdd 0 tap_buffer
X65 in out65 vdd 0 tap_buffer
X66 in out66 vdd 0 tap_buffer
X67 in out67 vdd 0 tap_buffer
X68 in out68 vdd 0 tap_buffer
X69 in out69 vdd 0 tap_buffer
X70 in out70 vdd 0 tap_buffer
X71 in out71 vdd 0 tap_buffer
X72 in out72 vdd 0 tap_buffer
X73 in out73 vdd 0 tap_buffer
X74 in out74 vdd 0 tap_buffer
X75 in out75 vdd 0 tap_buffer
X76 in out76 vdd 0 tap_buffer
X77 in out77 vdd 0 tap_buffer
X78 in out78 vdd 0 tap_buffer
X79 in out79 vdd 0 tap_buffer
X80 in out80 vdd 0 tap_buffer
X81 in out81 vdd 0 tap_buffer
X82 in out82 vdd 0 tap_buffer
X83 in out83 vdd 0 tap_buffer
X84 in out84 vdd 0 tap_buffer
X85 in out85 vdd 0 tap_buffer
X86 in out86 vdd 0 tap_buffer
X87 in out87 vdd 0 tap_buffer
X88 in out88 vdd 0 tap_buffer
X89 in out89 vdd 0 tap_buffer
X90 in out90 vdd 0 tap_buffer
X91 in out91 vdd 0 tap_buffer
X92 in out92 vdd 0 tap_buffer
X93 in out93 vdd 0 tap_buffer
X94 in out94 vdd 0 tap_buffer
X95 in out95 vdd 0 tap_buffer
X96 in out96 vdd 0 tap_buffer
X97 in out97 vdd 0 tap_buffer
X98 in out98 vdd 0 tap_buffer
X99 in out99 vdd 0 tap_buffer

.control
show all : delvtrand
quit
.endc
.end
