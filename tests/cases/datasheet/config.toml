include = "limits.toml"

[[bench]]
name = "amp"
deck = "amp.sp"

[[bench]]
name = "amp_offset"
deck = "amp_offset.sp"

[[bench]]
name = "comp_offset"
deck = "comp_offset.sp"

[[bench]]
name = "dc"
deck = "dc.sp"

[[bench]]
name = "model"
command = "python3 -m model"
cell = "core"

[[bench]]
name = "rules"
command = "python3 -m rules"
no_corners = "geometry"

[[bench]]
name = "seq_bench"
command = "make seq-bench"
no_corners = "logic"

[[bench]]
name = "lint"
command = "make lint"
no_corners = "a command of another sort"

[[spec]]
name = "rule_count"
figure = "rules.violations"
max = 0
corners = ["typical"]
reason = "a geometric count is the same at every corner"
about = "Rule violations"

[[spec]]
name = "logic_failures"
figure = "seq_bench.failures"
max = 0
corners = ["typical"]
reason = "the logic bench simulates no corner"
about = "Logic bench failures"

[[spec]]
name = "lint_warnings"
figure = "lint.warnings"
max = 0
corners = ["typical"]
reason = "lint simulates no corner"
about = "Lint warnings"
