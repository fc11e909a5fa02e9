# The compression bench's headroom copies against the block's own devices, for tests/test_large_signal.py.
# signoff sim tests/cases/headroom_copies.toml headroom_copies --schematic --corner tt --samples 0
include = "signoff/sbmixer.toml"

[[bench]]
name = "headroom_copies"
deck = "tests/cases/headroom_copies.sp"
