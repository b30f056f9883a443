bare deck of the datasheet tests: no drawn cell
xladder vrefp vrefn tap1 tap3 0 ladder
.end
