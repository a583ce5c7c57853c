from spilda import bench

# decks with no measurement of their own still fail when temp_c and the temperature disagree
bench.corner()
