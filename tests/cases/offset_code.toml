# The offset bench's second simulation, for tests/test_offset.py.
# signoff sim tests/cases/offset_code.toml offset_code --schematic --corner tt --samples 2 --at code=...
include = "signoff/sbmixer.toml"

[[bench]]
name = "offset_code"
deck = "tests/cases/offset_code.sp"

# The row only gives the bench mismatch samples, with the offset bench's seeds.
[[spec]]
name = "offset_at_code"
figure = "offset_code.offset_mv"
min = -50
max = 50
unit = "mV"
samples = 40
stretch = true
about = "IF DC offset at the fixed code"
