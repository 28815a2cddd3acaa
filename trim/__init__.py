"""Production trim of the interstage gain: search at two codes, choose, check."""
