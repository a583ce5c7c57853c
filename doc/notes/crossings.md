# Crossings

The specification's ranges allow every combination of process (tt, ss, ff, sf, fs), supply (1.62 V, 1.98 V),
temperature (0 C, 70 C) and passive corner (R and C low or high together), 40 points in all, beyond the five
locked corners. `make crossings` runs the ac and testmode benches once at each point, with the resistor's
coefficient applied through temp_c, the core extracted and no mismatch (configuration
`crossings/crossings.toml`, written by `crossings/grid.py`), and writes the table below with
`crossings/table.py`. The margin is the distance of f0 inside 800 Hz to 1200 Hz, as a share of the nearer
limit.

<!-- grid table, written by crossings/table.py from make crossings; do not edit by hand -->
<!-- end of grid table -->
