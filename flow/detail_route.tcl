# Metal2 is kept vertical, because wrong-way jogs on it cross the tracks that neighbouring pins
# reach up on and left most of the first pass's shorts. Jogs go to Metal3 instead.
detailed_route_set_unidirectional_layer Metal2
