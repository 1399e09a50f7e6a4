kind = "models"
kit = "sky130"

[[spec]]
name = "gain_fc"
figure = "tone.gain_fc_db"
min = -3.4
max = -2.6
unit = "dB"
about = "gain at the corner tone"
at = {narrow = [0, 1]}

[[spec]]
name = "opamp_dc_gain"
figure = "opamp_ac.dc_gain_db"
min = 66
unit = "dB"
about = "open-loop DC gain"
at = {temp = [-40, 27, 85]}

[[spec]]
name = "bias_trim"
figure = "trim.err_pct"
max = 5
unit = "%"
about = "worst |I/I_target - 1| after trim"
at = {temp = 27, vdd = [1.62, 1.98]}

[[spec]]
name = "bias_spread"
figure = "trim.spread_pct"
stretch = true
unit = "%"
about = "reported: bias error before trim"
at = {temp = 27, vdd = [1.62, 1.98]}

[[spec]]
name = "power_wide"
figure = "tone.p_mw"
max = 2.5
unit = "mW"
about = "power, wide mode"
corners = ["tt"]
reason = "typical"
at = {narrow = 0}

[[spec]]
name = "model_agree"
figure = "model.err_db"
max = 0.25
unit = "dB"
about = "model against transistors"
at = {narrow = [0, 1]}
