* one volt halved, for the nested include test
vone one 0 1
rtop one half 1k
rbottom half 0 1k
