* The cells of bench wave
* column, extracted by Magic
.subckt column A B
.ends
