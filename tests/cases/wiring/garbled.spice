* extracted
Cw0 d1__a_1 d2__b_2 1e-15x
