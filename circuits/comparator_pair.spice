* Matched comparator pair

.subckt comparator_pair u_in_p u_in_n s_in_p s_in_n u ub u_clean s sb s_clean
+ tu5 tu4 tu3 tu2 tu1 tu0 ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss

* Unknown channel
xu u_in_p u_in_n u ub u_clean tu5 tu4 tu3 tu2 tu1 tu0 test nbias pbias vdd vss comparator

* Sense channel
xs s_in_p s_in_n s sb s_clean ts5 ts4 ts3 ts2 ts1 ts0 test nbias pbias vdd vss comparator

.ends comparator_pair
