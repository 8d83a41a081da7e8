# Judging cases: a configuration that includes its limits, as signoff/captrim.toml does
include = "limits.toml"

[[spec]]
name = "comp_resolve"
figure = "comp.resolve_uv"
max = 500
unit = "uV"

[[spec]]
name = "swing"
figure = "swing.swing_mvpp"
min = 300
unit = "mVpp"
corners = ["slow"]
reason = "a row naming one extreme corner still binds at a crossing"
