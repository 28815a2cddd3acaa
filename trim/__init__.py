"""Production trim of the interstage gain: search until two adjacent codes straddle zero, then check."""
