* wessar channel reset
Vrst rst_n 0 pwl(0 0 {trelease-0.1n} 0 {trelease} {vddd})
