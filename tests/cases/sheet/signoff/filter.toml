include = "signoff/filter_rows.toml"

[library]
cells = ["bias", "opamp", "clkgen"]

[[bench]]
name = "tone"
deck = "benches/tone.sp"

# Own row after the included ones
[[spec]]
name = "switch_stress"
figure = "tone.stress_v"
max = 1.98
unit = "V"
about = "largest voltage between two terminals"
at = {narrow = [0, 1]}
