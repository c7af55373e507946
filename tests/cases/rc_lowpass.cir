rc low-pass deck, raw files written by tests/cases/make_raw_cases.py
V1 in 0 DC 1 AC 1 SIN(0 1 1k)
R1 in out 1k
* f_c = 1 / (2 pi R1 C1) = 1000.0 Hz
C1 out 0 159.155n

.op
.ac dec 8 10 100k
.noise v(out) V1 dec 4 100 10k
.tran 20u 2m 0 20u
.end
