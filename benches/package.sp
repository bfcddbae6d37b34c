* Package supply network
.subckt package vdd_board vss_board vdd_die vss_die
* supply lead
Lvdd vdd_board vdd_mid 0.5n
Rvdd vdd_mid vdd_die 0.1
* return lead
Lvss vss_board vss_mid 0.5n
Rvss vss_mid vss_die 0.1
.ends package
