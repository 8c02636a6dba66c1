* TRIM[4:0] is the two's complement of code
.param word={ternary_fcn(code<0, code+32, code)}
.param bit0={floor(word/1)-2*floor(word/2)} bit1={floor(word/2)-2*floor(word/4)}
.param bit2={floor(word/4)-2*floor(word/8)} bit3={floor(word/8)-2*floor(word/16)}
.param bit4={floor(word/16)-2*floor(word/32)}
