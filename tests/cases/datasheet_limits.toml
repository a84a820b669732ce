# a limits file as the project's are written
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vdd33 = 3.3}

[[spec]]
name = "fout_high"
about = "Highest frequency of band 15 (transistors, prescaler extracted once drawn)"
figure = "bands.fmax_ghz"
min = 2.8
unit = "GHz"

[[spec]]
name = "static_phase_error"
about = "Untrimmed static phase error (detector and pump bench, transistors)"
figure = "pfdcp.spe_ps"
min = -200
max = 200
unit = "ps"
corners = ["tt", "ss"]
