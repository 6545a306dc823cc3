* The cells of bench access
* column, extracted by Magic
.subckt column A B
.ends
