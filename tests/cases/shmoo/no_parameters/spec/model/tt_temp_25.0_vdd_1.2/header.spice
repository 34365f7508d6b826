* tt temp=25.0 vdd=1.2
.option seed=1
.temp 25
.param vdd=1.2
