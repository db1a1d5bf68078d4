include = "signoff/calquad.limits.toml"
name = "calquad"

[[spec]]
name = "quadrature"
figure = "model.iq_phase_deg"
min = 60
max = 120
unit = "degrees"
corners = ["tt"]
about = "angle of the Q rail's full-scale step over the I rail's"
