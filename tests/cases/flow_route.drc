violation type: Metal Spacing
	srcs: net12 net40 
	bbox = ( 41.76, 52.5 ) - ( 41.9, 52.71 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net7 net8 
	bbox = ( 22.08, 30.24 ) - ( 22.2, 30.45 ) on Layer Metal2
violation type: Metal Spacing
	srcs: net3 _051_ 
	bbox = ( 60.0, 12.18 ) - ( 60.14, 12.39 ) on Layer Metal2
