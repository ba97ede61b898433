* cells of the run
* cdac, extracted by Magic
