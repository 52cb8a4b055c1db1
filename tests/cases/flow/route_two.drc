violation type: Short
	srcs: net:_0412_ net:_0413_
	bbox = ( 101.52, 88.62 ) - ( 101.72, 88.82 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net:net1124 net:_2207_
	bbox = ( 140.16, 120.54 ) - ( 140.36, 120.68 ) on Layer Metal3
