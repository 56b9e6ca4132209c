include = "signoff/acorn.limits.toml"
name = "acorn"
