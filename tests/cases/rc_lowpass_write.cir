rc low-pass deck written from a control block, run by tests/cases/make_raw_cases.py
V1 in 0 DC 1 AC 1
R1 in out 1k
* f_c = 1 / (2 pi R1 C1) = 1000.0 Hz
C1 out 0 159.155n

.control
set num_threads=1
ac dec 8 10 100k
set filetype=ascii
write rc_lowpass_write_ascii.raw v(out)
set filetype=binary
write rc_lowpass_write_binary.raw v(out)
quit
.endc
.end
