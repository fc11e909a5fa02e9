# The offset bench's deck before the search went into one transient, the second simulation of the bench.
# Each step of the search is its own transient from the operating point, with today's window at 60 ns.
# signoff sim tests/cases/offset_restart.toml offset_restart --corner tt --samples 5 -j 2
include = "signoff/sbmixer.toml"

[[bench]]
name = "offset_restart"
deck = "tests/cases/offset_restart.sp"
post = "python3 tests/cases/offset_restart.py"

# The row only gives the bench mismatch samples, with the offset bench's seeds.
[[spec]]
name = "offset_restart_trimmed"
figure = "offset_restart.trimmed_mv"
max = 2
unit = "mV"
samples = 40
stretch = true
about = "Magnitude of the IF DC offset after trim, from the deck that restarts each step"
