RC step and AC response for the raw file reader tests
v1 in 0 dc 0 ac 1 pwl(0 0 1n 1)
r1 in out 1k
c1 out 0 1n

.control
set num_threads=1

* TRANSIENT
tran 10n 20u 0 10n
write rc_tran_binary.raw
set filetype=ascii
write rc_tran_ascii.raw

* AC
ac lin 3 1k 159.1549431k
write rc_ac_ascii.raw
set filetype=binary
write rc_ac_binary.raw
.endc
.end
