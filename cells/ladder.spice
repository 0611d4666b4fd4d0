* ladder

.subckt ladder VREFP VREFN T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 T15 T16 T17 T18 T19 T20 T21 T22 T23 T24 T25 T26 T27 T28 T29 T30 T31 VSS

* 32 equal segments, about 98 ohm each, 0.13 mA from 0.4 V
* The 10 ohm reference feeds drop a share of 20 ohm in the whole ladder, so a 3.1 kohm ladder
* keeps the end thresholds within 2.4 mV of their places. The preamplifier gates kick every
* tap at once at each strobe and hold edge, so the taps recover together through the whole
* ladder and not through the 0.9 kohm of one tap. Undecoupled, a threshold stood 3.8 mV off
* its DC value at the strobe at ss_hot, and as much in every period of the front_end deck
* run to 40 ns.
XR1 T1 VREFN VSS rppd w=5u l=1.6u b=0
XR2 T2 T1 VSS rppd w=5u l=1.6u b=0
XR3 T3 T2 VSS rppd w=5u l=1.6u b=0
XR4 T4 T3 VSS rppd w=5u l=1.6u b=0
XR5 T5 T4 VSS rppd w=5u l=1.6u b=0
XR6 T6 T5 VSS rppd w=5u l=1.6u b=0
XR7 T7 T6 VSS rppd w=5u l=1.6u b=0
XR8 T8 T7 VSS rppd w=5u l=1.6u b=0
XR9 T9 T8 VSS rppd w=5u l=1.6u b=0
XR10 T10 T9 VSS rppd w=5u l=1.6u b=0
XR11 T11 T10 VSS rppd w=5u l=1.6u b=0
XR12 T12 T11 VSS rppd w=5u l=1.6u b=0
XR13 T13 T12 VSS rppd w=5u l=1.6u b=0
XR14 T14 T13 VSS rppd w=5u l=1.6u b=0
XR15 T15 T14 VSS rppd w=5u l=1.6u b=0
XR16 T16 T15 VSS rppd w=5u l=1.6u b=0
XR17 T17 T16 VSS rppd w=5u l=1.6u b=0
XR18 T18 T17 VSS rppd w=5u l=1.6u b=0
XR19 T19 T18 VSS rppd w=5u l=1.6u b=0
XR20 T20 T19 VSS rppd w=5u l=1.6u b=0
XR21 T21 T20 VSS rppd w=5u l=1.6u b=0
XR22 T22 T21 VSS rppd w=5u l=1.6u b=0
XR23 T23 T22 VSS rppd w=5u l=1.6u b=0
XR24 T24 T23 VSS rppd w=5u l=1.6u b=0
XR25 T25 T24 VSS rppd w=5u l=1.6u b=0
XR26 T26 T25 VSS rppd w=5u l=1.6u b=0
XR27 T27 T26 VSS rppd w=5u l=1.6u b=0
XR28 T28 T27 VSS rppd w=5u l=1.6u b=0
XR29 T29 T28 VSS rppd w=5u l=1.6u b=0
XR30 T30 T29 VSS rppd w=5u l=1.6u b=0
XR31 T31 T30 VSS rppd w=5u l=1.6u b=0
XR32 VREFP T31 VSS rppd w=5u l=1.6u b=0

* decoupling of each threshold, one capacitor from T(32 - k) to T(k)
* Comparator k sees only the difference of its two taps. A capacitor across the pair holds
* that difference with twice the effect of one to VSS on each tap, and leaves the common mode
* to move, which the two preamplifier pairs of a slice cancel to first order.
* 18 um squares, about 0.49 pF, leave at most 1.34 mV at the strobe over the five corners
* (front_end bench), 0.8 mV at ss_hot once the deck's start has died away. 26 um squares took
* ss_hot only to 1.26 mV, because larger ones clear that start more slowly.
XC1 T31 T1 cap_cmim w=18u l=18u
XC2 T30 T2 cap_cmim w=18u l=18u
XC3 T29 T3 cap_cmim w=18u l=18u
XC4 T28 T4 cap_cmim w=18u l=18u
XC5 T27 T5 cap_cmim w=18u l=18u
XC6 T26 T6 cap_cmim w=18u l=18u
XC7 T25 T7 cap_cmim w=18u l=18u
XC8 T24 T8 cap_cmim w=18u l=18u
XC9 T23 T9 cap_cmim w=18u l=18u
XC10 T22 T10 cap_cmim w=18u l=18u
XC11 T21 T11 cap_cmim w=18u l=18u
XC12 T20 T12 cap_cmim w=18u l=18u
XC13 T19 T13 cap_cmim w=18u l=18u
XC14 T18 T14 cap_cmim w=18u l=18u
XC15 T17 T15 cap_cmim w=18u l=18u

.ends ladder
