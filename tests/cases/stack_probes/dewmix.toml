# The drawn cells, as signoff/dewmix.toml names them
[library]
cells = ["dewmix_core", "dewmix_bias"]

[[cell]]
name = "dewmix_core"
layout = "build/layout/dewmix_core.gds"
