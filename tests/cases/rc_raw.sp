rc_raw: 1 kohm and 1 pF driven by a 1.8 V step
* ---------------------------------------------------------------------------
* rc_raw.sp    RC step written as ASCII and binary raw files
* ---------------------------------------------------------------------------
* Run from this folder: ngspice -b rc_raw.sp

vin    in   0    pwl(0 0 0.1n 0 0.11n 1.8) ac 1
vsense in   mid  0
r1     mid  out  1k
c1     out  0    1p

.control
* first plot creates both files, the later plots are appended
tran 50p 2n
set filetype=ascii
write rc_raw_ascii.raw
set filetype=binary
write rc_raw_binary.raw

set appendwrite
tran 100p 5n
set filetype=ascii
write rc_raw_ascii.raw
set filetype=binary
write rc_raw_binary.raw

ac dec 2 1meg 1g
set filetype=ascii
write rc_raw_ascii.raw
set filetype=binary
write rc_raw_binary.raw
.endc

.end
