* cmrr
