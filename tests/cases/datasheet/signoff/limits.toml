# datasheet test case: corners and locked rows
kind = "models"
kit = "nokit"

[[corner]]
name = "typ"
process = "tt"
vdd = 0.70
temp = 25
params = {rscale = 1.0, chwire = 1, aggr_mvpp = 35}

[[corner]]
name = "slow"
process = "ss"
vdd = 0.665
temp = 100
params = {rscale = 1.15, chwire = 1, aggr_mvpp = 35}

[[spec]]
name = "eye_height"
about = "Slicer-input eye height on transistors"
figure = "lane.eye_height_mv"
min = 100
unit = "mVppd"
corners = ["slow"]

[[spec]]
name = "energy"
about = "Analog lane energy"
figure = "lane.energy_pj_per_bit"
max = 1.8
unit = "pJ/bit"

[[spec]]
name = "sensitivity"
about = "Model-estimated sensitivity at 1e-12"
figure = "model.sensitivity_uapp"
max = 45
unit = "uApp"
stretch = true

[[spec]]
name = "ch_wire2x_eye_height"
figure = "lane.eye_height_mv"
min = 100
unit = "mVppd"
corners = ["slow"]
at = {chwire = 2}
stretch = true

[[spec]]
name = "flow_drc"
about = "Routing violations of the logic"
figure = "flow.drc_violations"
max = 0
unit = "violations"
corners = ["typ"]
