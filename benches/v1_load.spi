* COMPARATOR INPUT LOAD
* The gates of the comparator's input pair without its clocked tail, so nothing kicks v1.
xloadp 0 v1p 0 0 sg13_lv_nmos w=4u l=0.6u ng=2
xloadn 0 v1n 0 0 sg13_lv_nmos w=4u l=0.6u ng=2
