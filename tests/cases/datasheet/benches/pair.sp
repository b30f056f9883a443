pair deck of the datasheet tests
xladder vrefp vrefn tap1 tap3 0 ladder
xslice1 vinp vinn tap1 tap3
+ t1 t2 supply 0 slice
.end
