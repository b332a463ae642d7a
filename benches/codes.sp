* code bits from the deck's code and rc_code
.param ccb0={code-2*floor(code/2)} ccb1={floor(code/2)-2*floor(code/4)}
.param ccb2={floor(code/4)-2*floor(code/8)} ccb3={floor(code/8)}
.param rcb0={rc_code-2*floor(rc_code/2)} rcb1={floor(rc_code/2)}
