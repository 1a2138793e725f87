"""Design scripts and measurements of the baogainstage amplifier."""
