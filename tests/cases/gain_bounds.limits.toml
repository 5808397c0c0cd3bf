# ==============================================================================
# gain_bounds.limits.toml    ifamp's rows at tt, gain held from both sides
# ==============================================================================

kind = "analog"
kit  = "sky130"

[[corner]]
name    = "tt"
process = "tt"
vdd     = 1.8
temp    = 27

# both bounds
[[spec]]
name   = "gain"
figure = "ac.gain_db"
min    = 18
max    = 24
unit   = "dB"
about  = "voltage gain 2*v(OUT)/v(S) at 10 MHz from a 50 ohm source, pad and comparator load"

[[spec]]
name   = "f3db"
figure = "ac.f3db_mhz"
min    = 500
unit   = "MHz"
about  = "upper -3 dB edge of 2*v(OUT)/v(S)"

[[spec]]
name   = "peaking"
figure = "ac.peaking_db"
max    = 1
unit   = "dB"
about  = "largest rise of 2*v(OUT)/v(S) above its 10 MHz value, 10 MHz to 5 GHz"

[[spec]]
name   = "s11"
figure = "ac.s11_db"
max    = -10
unit   = "dB"
about  = "worst input reflection against 50 ohm, 1 MHz to 500 MHz"

[[spec]]
name   = "nf"
figure = "noise.nf_db"
max    = 5
unit   = "dB"
about  = "noise figure at 100 MHz from .noise, source noise referred to 290 K"

[[spec]]
name   = "idd"
figure = "op.idd_ma"
max    = 6
unit   = "mA"
about  = "DC supply current from VDD"
