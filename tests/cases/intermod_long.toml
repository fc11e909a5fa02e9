# The intermod bench's 1 us deck of two tones 1 MHz apart, the second simulation of the bench on its 400 ns window.
# signoff sim tests/cases/intermod_long.toml intermod_long --corner slow_hot --samples 0 -j 1
include = "signoff/sbmixer.toml"

[[bench]]
name = "intermod_long"
deck = "tests/cases/intermod_long.sp"
post = "python3 tests/cases/intermod_long.py"
minutes = 60
