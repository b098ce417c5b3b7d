model bench: the array's capacitances from the top plate's current
* Each bottom plate, the dummy's and the top plate in turn is driven with 1 V at 1 MHz while every other pin is held
* at 0 V; the current into the held top plate gives the capacitance between them. cdac_run.spice, written for each
* run next to this deck, holds the models.
.include cdac_run.spice
Xdac top b9 b8 b7 b6 b5 b4 b3 b2 b1 b0 bd cdac
Vb9 b9 0 dc 0 ac 0
Vb8 b8 0 dc 0 ac 0
Vb7 b7 0 dc 0 ac 0
Vb6 b6 0 dc 0 ac 0
Vb5 b5 0 dc 0 ac 0
Vb4 b4 0 dc 0 ac 0
Vb3 b3 0 dc 0 ac 0
Vb2 b2 0 dc 0 ac 0
Vb1 b1 0 dc 0 ac 0
Vb0 b0 0 dc 0 ac 0
Vbd bd 0 dc 0 ac 0
Vtop top 0 dc 0 ac 0

.control
alter @vb9[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b9 $&ir $&ii"
alter @vb9[acmag] = 0
alter @vb8[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b8 $&ir $&ii"
alter @vb8[acmag] = 0
alter @vb7[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b7 $&ir $&ii"
alter @vb7[acmag] = 0
alter @vb6[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b6 $&ir $&ii"
alter @vb6[acmag] = 0
alter @vb5[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b5 $&ir $&ii"
alter @vb5[acmag] = 0
alter @vb4[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b4 $&ir $&ii"
alter @vb4[acmag] = 0
alter @vb3[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b3 $&ir $&ii"
alter @vb3[acmag] = 0
alter @vb2[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b2 $&ir $&ii"
alter @vb2[acmag] = 0
alter @vb1[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b1 $&ir $&ii"
alter @vb1[acmag] = 0
alter @vb0[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap b0 $&ir $&ii"
alter @vb0[acmag] = 0
alter @vbd[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap bd $&ir $&ii"
alter @vbd[acmag] = 0
alter @vtop[acmag] = 1
ac lin 1 1e6 1e6
let ir = real(i(vtop))
let ii = imag(i(vtop))
echo "cap top $&ir $&ii"
alter @vtop[acmag] = 0
.endc
.end
