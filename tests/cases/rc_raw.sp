rc step written to a raw file for the reader's tests (tests/test_rawfile.py runs it)
v1 in 0 pulse(0 1 1n 0.1n 0.1n 10n 20n)
r1 in out 1k
c1 out 0 1p
.control
set filetype=binary
tran 10p 20n
write rc_binary.raw v(in) v(out)
set filetype=ascii
write rc_ascii.raw v(in) v(out)
.endc
.end
