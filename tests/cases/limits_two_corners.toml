kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[spec]]
name = "power"
figure = "function.power_mw"
max = 13
corners = ["tt"]
reason = "typical only"
about = "Supply power"

[[spec]]
name = "nf"
figure = "trimmed.nf_db"
max = 5
