# The compression bench's sweep of one transient a level at 10 ps, the second simulation of the bench's single
# transient of chosen levels.
# signoff sim tests/cases/compression_sweep.toml compression_sweep --corner slow_hot --samples 0 -j 1
include = "signoff/sbmixer.toml"

[[bench]]
name = "compression_sweep"
deck = "tests/cases/compression_sweep.sp"
post = "python3 tests/cases/compression_sweep.py"
minutes = 60
