Design failures
===============

Each failure met while the first cut was built, with its cause and the fix.

Sampler REL latch stuck set
---------------------------
The REL latch in ``nesta_sampler`` came out of reset set, so S_T never closed. An internal node was
named ``rel`` beside the port ``REL``, and SPICE names are not case-sensitive, so the latch output
and the buffered port were one node. The internal nodes are now ``latq`` and ``latqb``.

Top plates 0.2 V below ground after release
-------------------------------------------
With the bottom plates floating from the release of S_B until CONV, the S_B charge injection moved
them down by about 0.3 V, and the isolated top plates followed to -0.23 V, where the off top-plate
switches conduct. Because the top plate floats too, the bottom node is only the array in series with
the top-plate parasitic (about 38 fF a side). REL now also enables the reference drivers in
``nesta_dacsw``, so the bottom plates go to VREFP as soon as S_B opens. The S_B switches went from
0.5 to 0.3 um a unit (the track time constant stays near 45 ps) and the enable pull-down was
widened. The remaining transient dip is -0.031 V at tt, against the -0.02 V budget, and is listed
in ``signoff/pending``.

Sampling pedestal of 89 mV
--------------------------
S_G (15 um) and S_T (10 um) left about 89 mV of channel charge on the top plates, as the plan
predicted. Half-size dummy switches on the star (driven by G inverted) and on each top plate (driven
by the complement of the S_T gate) brought the pedestal to about 20 mV at tt.

Whole-converter runs too slow
-----------------------------
A 200 ns run of the whole converter took 9 minutes at reltol 1e-4 with Gear integration, about
135 time points a nanosecond at 30 ms each. The ramp and power decks set reltol 1e-3 and
trapezoidal integration for themselves, which halves their time. The skew and settle decks keep the
project's tighter tolerance because they resolve fractions of a millivolt.

Logic registers started in the wrong state under co-simulation
--------------------------------------------------------------
Registers on gated clocks never saw an edge of RST_N in the Verilator model and started at 0, so
PRE started low where reset holds it high. Every register now resets to 0, so the start and reset
states agree.

Logic too large for the power bench
-----------------------------------
The first logic had 84 flip-flops and 4,820 transistors, and 100 ns of it alone took 17.5 minutes.
The sequencing registers of the five channels were replaced by shared slot and mid-slot tokens and
one latched decision bit per DN pair: 14 flip-flops and 2,152 transistors.

Ramp driver: slow release and bottom-plate dip
----------------------------------------------
The boot node took 0.43 ns to fall after REL at tt. A pull-down driven by REL directly was added in
parallel with the one driven by the enable logic, and the stack was widened to 3 um (0.28 ns). The
bottom plate of the bootstrap capacitor dipped 0.29 V below the input at turn-on, because the boot
node drew its charge from the floating capacitor. The recharge PMOS was widened from 0.3 to 0.6 um
(0.18 V dip, still listed).

Bias reference out of headroom at ss_cold
-----------------------------------------
A 0.5 um NMOS in series with the rppd resistor of ``nesta_bias`` dropped about 0.3 V at ss_cold and
halved IBIAS there. It was removed; the reference now carries 10.4 uA at tt.

Offset runs stopped with 'timestep too small'
---------------------------------------------
One to four of every 30 mismatch samples stopped where the latch resolved from near metastability at
the fine strobes of the offset search. The bench now runs with a 0.1 ns maximum step, and its
three 50 ohm driver inputs carry 20 fF of wire; 90 samples then completed. After the search was
shortened (coarse ramp of 12 strobes, fine ramp of 16) and the common modes moved with the drawn
array and sampler, sample 15 at ff_hot stopped the same way in its coarse ramp. With a 0.08 ns
maximum step it completes (8.14 mV at the last decision, the same within 0.3 uV at 0.05 ns), and the
90 samples of the three corners complete.

Latch input pair overstressed by the reset edge
-----------------------------------------------
With one input at -0.28 V at ff_hot, the reset edge kicked the idle preamplifier output to -0.37 V
and put 1.66 V from gate to bulk on the latch input pair. The pair's well moved to its source node,
which leaves 1.36 V from gate to source. This is still above VDD and is listed.

Comparator weak at low common mode at ff_hot
--------------------------------------------
IBIAS spreads by 2.4 times from ss_cold to ff_hot, and at ff_hot the preamplifier outputs sit near
0.28 V, so with the inputs at 0 V the input pair is in triode and the preamplifier gain falls to
about 1.3. The offset at 0 V common mode then has a sigma of 19 mV at ff_hot, against 4.5 to 5.8 mV
at 0.4 V. A fix needs loads with a controlled common mode or a bias that varies less over the
corners; it is listed.

Skew runs lost to the operating point at ss_cold
------------------------------------------------
Two of eight mismatch samples of the skew bench at ss_cold stopped with 'timestep too small' while
ngspice searched for the operating point of the five channels. The bench now starts from power-up
with all nodes at zero, as the ramp and power benches do. Started 10 ns after power-up, the first
channel sampled 40 ps late at ss_cold, so the first track now starts 30 ns after power-up.

Top plates below -0.02 V at the sampling edge and at the S_B release
--------------------------------------------------------------------
The settle bench read -0.024 to -0.025 V on the top plates at every corner. Two kicks set it. At
the S_B release the reference drivers turned on together with the fall of the S_B gates, so the
bottom plates took the S_B charge while floating and carried it onto the isolated top plates
(-0.023 V at tt). The REL pull-down on the enable node of ``nesta_dacsw`` went from 3 to 8 um, so
the reference drivers hold the bottom plates before the S_B gates fall. At the G edge the channel
charge of S_G (15 um a side) pulled the star and the still-connected top plates to -0.018 V at tt
and -0.022 V at ss_cold before the dummies turned on. S_G is now 8 um a side with 5 um dummies and
a dummy inverter of twice the strength. The settle bench then reads -0.013 to -0.016 V and a
pedestal of 10 to 28 mV, and the settling error stays under 0.001 LSB.

Ramp linearity read an ideal quantizer at 0.69 LSB
--------------------------------------------------
With the ramp moved to 31 LSB in 128 conversions, each channel's staircase wraps once against its
own line, and the least-squares line tilts toward the wrap. An ideal quantizer then read 0.69 LSB
on the bench's own synthetic ramp, and up to 0.9 LSB where the wrap falls at the end of a channel's
run. Each channel is now held to the line of least largest error, on which an ideal quantizer
reads 0.48 LSB and a threshold moved by 0.3 LSB reads more.

Ramp driver junctions at the boot level
---------------------------------------
The top two devices of each cascoded pull-down had their bulk on VSS, so the drain junction of the
top one saw Vin + VDD (2.46 V at ff_hot with the input at VDD) and the middle one up to 2.16 V. Both
now sit in isolated p-wells (the kit's isolbox, n-well on VDD): the top one on the bottom plate of
the bootstrap capacitor, the middle one on its own source. The middle well takes charge from the
boot node as it ramps, so the bootstrap capacitor went from 14 to 16 um a side. The headroom went
from -1.14 V to -0.26 V, and with the recharge PMOS doubled to 1.2 um, to -0.16 V at ss_cold. The
rest is set by the bottom plate of the bootstrap capacitor, which dips 0.1 to 0.16 V below VSS as
the ramp starts, and by edges that overshoot the rails by 0.08 to 0.11 V. A third attempt held the
bottom-plate clamp into the ramp through a slow inverter (0.5 and 1 um long): ss_cold did not move
(-0.164 V) and the slow node itself dipped below VSS at the release (-0.14 and -0.23 V at tt), so it
was taken out. The row stays open with -0.164 V at ss_cold.

Ramp driver release held by the ramp PMOS
-----------------------------------------
ON reached the gate of the ramp PMOS three gates after REL, so the PMOS kept feeding the boot node
for about 0.15 ns of the release (0.45 ns at ss_cold). ON is now one NOR gate after REL, with a
2 um pull-up on the PMOS gate, and the release takes 0.25 ns at ss_cold. The bench drives REL of
each case from its own buffer sized as the sampler's REL output; one bench buffer for both cases had
doubled the load on REL once the reference enable of ``nesta_dacsw`` grew to 8 um.

Star below -0.05 V after each release
-------------------------------------
With S_G at 8 um and its dummies at 5 um, the star floats at -0.062 to -0.069 V (2 samples at each
corner) during the G pulse that follows a sampled channel, against -0.038 V at tt with the 15 um
S_G. S_T opens about 0.1 to 0.2 ns after S_G and leaves half its channel charge on the floating
star, which now has less capacitance. The skew bench also reads -0.022 V on the top plates at
ff_hot, about 10 ps after the S_T gate falls. Three changes were tried, each with 2 samples at every
corner, and each was taken out again:

- a 5 um dummy on the star in each slice, driven with the top-plate dummy: star -0.055 to -0.057 V,
  top plates met, but the settle pedestal rose to 48 mV at ff_hot and the spread to 3.0 ps;
- a 30 fF cap_cmim on each side of the star: star -0.056 to -0.060 V, spread 2.6 ps;
- the same dummies driven by REL, which rises once S_T is open: star -0.055 to -0.059 V, top plates
  met, pedestal 5 to 7 mV, but the spread rose to 4.9 ps at ss_cold because REL reaches the dummies
  before S_T has fully opened in some channels.

None of the three was kept. After the comparator was reworked, the top plates in the skew bench
read -0.015 to -0.018 V over 8 samples at every corner, and ``skew_top_floor`` was met. With the
drawn core the lowest star came from a clock edge during tracking instead, and ``star_floor`` is
met since S_TP was widened ('Top plates below ground as an over-range input changes sign').

Comparator offset at the conversion's own common modes
------------------------------------------------------
The offset bench searched at 0.4 V and 0 V, while the conversion decides between about 0.36 V and
0.11 V (computed from k and the pedestal as built), and a search that ran off its ramp printed
nothing for that end. Measured at both ends, the first-cut comparator read 5.2, 4.6 and 11.3 mV
sigma at tt, ss_cold and ff_hot (8 samples), 11.2 mV at the last decision at ff_hot. Three causes
were found. The latch's cross-coupled pairs at 0.13 um ran at large overdrive, where the kit's
length mismatch dominates (about 5.5 and 4 mV at ff_hot): they are now 4/0.18 um PMOS and 2/0.26 um
NMOS. The latch firing kicked the preamplifier outputs 0.19 V up and pushed the input pair into
triode at the last decision at ff_hot: replicas of the latch pair on a delayed CKB cancel the kick,
and the input pair's well sits on the tail switch, whose body effect keeps the pair saturated, with
48 um rppd loads. The three attempts at ff_hot and the last decision read 9.8 mV (latch alone),
6.1 mV (well and loads) and 4.95 mV over 30 samples (all). The bench now stops a sample that misses
its flip. The 8 mV row is met at every corner, and the 4 mV budget is missed at ff_hot only.

Comparator stress with an over-range input
------------------------------------------
An over-range input puts the top plates at -0.23 V and 0.76 V at ff_hot. The first comparator read
-0.19 V of headroom, set by the clocked latch switch, whose source CKB kicked to -0.18 V while CONV
was low, and an in-range input did the same. Swapping the tail order, a wider CONV inverter and an
equalizer between the latch outputs gave -0.081 V. The latch replicas of the offset fix first
pulled an off preamplifier output to -0.36 V; a 4 kohm delay on their clock, output clamps, idle
holds on the latch nodes and the clocked switch in its own well gave -0.079 V, and a narrower
SR-latch PMOS -0.063 V. CKB and CONV themselves reach 1.356 and 1.349 V from their drivers, so the
row cannot reach zero inside the comparator. It stays open.

Largest weight on the edge of the drawn array
---------------------------------------------
The first arrangement of ``nesta_carray`` put most units of the 16-unit weight on the outer columns.
The dummy ring's top plates are on VSS, so an edge unit has less coupling to neighbouring top-plate
metal than an inner one, and the extracted 16-unit weight read 0.085 LSB low (``carray`` bench at
tt, no mismatch). Each weight now has about its share of the edge positions, and the worst weight
error is 0.021 LSB at tt without mismatch and 0.043 LSB over 8 samples at ff_hot.

Sampler slices apart by the load on their gate lines
----------------------------------------------------
On the extracted core the five sampling instants spread by 12.5 ps at tt without mismatch. After
S_G opens, the star floats and still shares charge with the sampled top plate until that channel's
S_T opens, so each instant moves with the delay from the fall of G to the fall of its own S_T gate. The drawn sampler ran each slice's gate lines straight down to the axis, so the
central slice's lines were three times as long as the outer ones and crossed the hub: 8.2 to
15.4 fF on ST and 7.3 to 14.5 fF on STB. The sampler bench did not see it, because it closed all
five S_T together and opened them from one bench driver.

Every gate line of every slice now runs on Metal5 over a Metal4 shield at VSS, from one height on
the n side to the same height on the p side whatever the height of its slice, with PRE between ST
and STB and a VSS line on the neighbour's side. The extracted loads are 17.1 to 17.2 fF on ST,
12.2 to 12.4 fF on STB and 16.0 to 16.1 fF on PRE, with at most 0.22 fF to either star net. The
sampler bench now samples one slice a slot, each S_T driven by nesta_sampctl and G by a driver of
clkgen's size. Without mismatch it read 7.5, 10.6 and 6.1 ps on the earlier layout at tt, ss_cold
and ff_hot, and 0.15, 0.20 and 0.11 ps on this one.

The core's skew bench now reads 2.8 ps at tt without mismatch (0.09 ps on the schematics), with
channels 1 to 3 within 0.02 ps of each other and channels 0 and 4 ahead by 2.8 and 2.0 ps. With the
5 fF of wiring between each top plate and its star net taken out of the extracted netlist it read
0.2 ps, so the rest comes from that coupling inside each slice, which brings the other channels'
top plates onto the floating star. Both layouts have it.

With mismatch the row still misses at ss_cold: 3.33 and 3.35 ps in two of eight samples (2.4 ps
at most in the others, 1.9 ps at tt and 1.6 ps at ff_hot). In both, the instants follow the spread
of the delay from G to the S_T gate (7 ps of 185 ps) at about 0.46 ps a picosecond, so what is left
is the mismatch of the S_T gate drivers in nesta_sampctl, which this bench now takes in.

The pull-up of STB and the pull-down of the S_T gate in ``nesta_sampctl`` were then doubled (6 and
8 um), which shortens the delay from G and its spread. The sampler row then reads 1.1 to 1.4 ps in
the ss_cold samples that had read 2.3 to 3.4 ps, and the configuration passes. On the core's skew
bench (8 samples at each corner) skew_spread reads 4.41, 4.84 and 1.69 ps at tt, ss_cold and
ff_hot, against 5 ps.

Top plates below -0.02 V with the drawn sampler
-----------------------------------------------
With the extracted sampler the top plates of the settle bench fell to -20.9 mV at ff_hot, where
the schematic had -18 mV. S_T turned off faster than STB, the gate of the top-plate dummies, could
rise under their load. A 3 um pull-up of STB (2 um before) brought the floor to -11.5 mV, and the
doubled path above keeps it at -15.8 mV (settle bench, three corners). In the core's skew bench the
floor still reads -22.9 mV at ss_cold, -22.0 mV at tt and -18.9 mV at ff_hot over 8 samples. There
the sampled plate follows the floating star (-28 to -32 mV) while its S_T turns off, and again as
REL releases the bottom plates. Two more attempts on the worst samples (ss_cold sample 7, tt
sample 1) gave no better: the S_T pull-down back at 4 um read -24.0 and -20.1 mV, and a 9 um STB
pull-up -24.8 and -21.5 mV. The row stays open with its best figure.

Bottom plates slow behind their track wiring
--------------------------------------------
With the drawn array in the converter, the ramp rows fell from 0.52 to 0.80 LSB (function) at tt
and to 1.01 LSB (function) and 0.71 LSB (ramp_linearity) at ss_cold, in the clean-clone CI run of
commit 153757e. The array's bottom-plate tracks carry 40 to 85 fF of wiring each, mostly to the
neighbouring tracks, while the reference switches of ``nesta_dacsw`` had been sized for their units
alone (0.15 um for one unit). A switching weight then pulled its neighbours off their reference
level for longer than a bit cycle, and the codes went wrong at the 8-unit transitions (7 to 8 and
23 to 24). The switches of the 4-unit and smaller weights are now 1.2 um pairs, as those of the
8-unit weight were. Ramp runs at ss_cold, spare 0 (``signoff sim``): with the smaller switches
widened ramp_linearity read 0.50 LSB and function 1.13 LSB, and with the 8-unit pair widened to
2.4 um too function read 0.56 LSB (4 um pairs gave the same). The wider 8-unit pair was taken back,
because in the CI run of commit 4301dc8 it moved every skew sample at tt by about 1.3 ps (5.69 ps
worst against 5 ps). One skew sample at tt (sample 1) read 6.12 ps with only the 8-unit pair
widened and 4.19 ps with only the smaller ones, against 4.41 ps with neither. The skew bench
measures each channel's gain by a step of this 8-unit weight. The wider switches raise the settle
bench's pedestal at ss_cold from 16 to 36 mV (bound 50 mV) and lower its top-plate gain there from
0.74 to 0.69.

The cause was the skew bench's step, which ended just after the next channel's edge (see 'Channels
0 and 4 ahead through the star'). With the step ending before that edge, the 2.4 um 8-unit pair
reads 0.49, 1.51 and 0.28 ps of spread at tt, ss_cold and ff_hot without mismatch, against 0.61,
1.57 and 0.55 ps with the 1.2 um pair (commit 9859255 and the same with the wider pair), so the
2.4 um pair is back.

Channels 0 and 4 ahead through the star
---------------------------------------
In the whole converter without mismatch, channels 0 and 4 sampled 2.0 and 1.0 ps ahead of
channels 1 to 3 at tt (``signoff sim signoff/nesta.toml skew --corner tt --samples 0`` on commit
d1c60f3), against the 1 ps that the skew budget gives the layout. Each top plate had 5.0 fF of
wiring to the star, 4.6 fF of it inside S_T: the kit's generator covers every source and drain
strip end to end with Via1 and Metal2, so the star's and the top plate's Metal2 ran side by side
along each finger, and the top-plate dummy stood one finger pitch from a star strip. The plan's
budget for the star's share of the sampled charge (a at most 0.17) was missed as well. Three
attempts, each read with the star bench (``make star``, a at tt) and the skew bench at tt without
mismatch:

- S_T with Via1 and Metal2 on its star strips' lower half and its top-plate strip's upper half
  only, and the dummy 1 um off the star strip (kept): 2.4 fF from each top plate to the star, a
  from 0.353 to 0.341, channels 0 and 4 1.15 and 0.53 ps ahead (spread 1.16 ps, from 2.04 ps);
- star branches 1.5 um wide instead of 2.5 um (0.66 ohm each): a 0.330;
- those branches and the Metal4 shield cut back to the gate lines, off the star band: a 0.322 and
  a spread of 1.06 ps at tt, but the sampler bench's spread without mismatch rose from 0.13 to
  0.71 ps at ss_cold, where slices 0 and 4 took 0.9 ps longer from G to their S_T edge.

The second and third were taken back: a share 0.02 lower moves the instants' spread by under
0.2 ps against the 7 ps spread of the S_T delays. Of the 119 fF star, about 77 fF are the devices
on it (five S_T sources of 10 um, S_G and its dummy), 59 fF with the dummy's drawn junction in
place of the extracted one ('Extraction' in ``doc/layout.rst``), which alone give a = 0.21; the
budget needs a star of at most 44 fF at ff_hot. The budget stays open in ``signoff/pending`` (key
``star_share``) with a = 0.34, 0.33 and 0.36 at tt, ss_cold and ff_hot.

Part of channel 0's lead was the skew bench's own. Its DN step, which measures each channel's gain
between the two reads, ended 0.2 ns after the next channel's edge, so every channel but channel 0
had a neighbour's bottom plate moving just after its edge in both runs, and channel 0 in its
falling run only. With the step ending 1 ns before the next edge and the second read 8.2 ns after
the edge (9.4 ns before), the same design reads channel 0 0.60 ps ahead at tt instead of 1.15 ps
(commit 9859255); with the earlier step, 8-unit reference switches of 2.4 um moved channel 0 from
1.15 to 2.0 ps ahead and left the others, which is how the wider switch moved the skew figure in
'Bottom plates slow behind their track wiring'. In conversion, two channels' DN bits change at
every sampling edge; the sine record takes that in.

Top-plate parasitic above the plan's 15%
----------------------------------------
The plan allows 15% of the array on each top plate, k at least 0.87: 23.5 fF on the array's
157 fF. The star bench reads 215 to 246 fF on a tracking top plate, and the settle bench's top-plate
gain k is 0.70 to 0.75. The comparator's input device (8 by 0.25 um, sized for the offset budget)
read 24 fF at one input in an ac run of the comparator alone at 0.25 V with its tail on (tt,
10 uA, a one-off deck), the sampler's devices and wiring 28 fF at its top-plate pin in the same
kind of run, the array's own top-plate wiring is 8.9 fF and the route 5 fF. Three attempts, read
with the settle bench at tt (``signoff sim signoff/nesta.toml settle --corner tt --samples 0``):

- the sampler revision of 'Channels 0 and 4 ahead through the star' (kept): k from 0.747 to 0.754;
- the comparator's input pair at 4 um instead of 8 um: k 0.773; its offset sigma would grow by
  about 1.4 times with the smaller gate area (Pelgrom's law, not simulated), past the 4 mV budget
  that ff_hot already misses;
- the top-plate dummies at 2.5 um instead of 5 um, drawn and in the schematic: k 0.776 and a
  pedestal of 1.8 mV, but the top plates fell to -29 mV (``settle_top_floor``, -20 mV).

The second and third were taken back. The settle bench reads k from the step of the 8-unit weight,
so its reference switch counts too: with that switch at 2.4 um again (commit 4f5047a), k is 0.762,
0.785 and 0.723 at tt, ss_cold and ff_hot (0.701 at ss_cold with the 1.2 um switch). The budget
stays open in ``signoff/pending`` (key ``top_plate_parasitic``) with these figures.

Top plates below -0.02 V at 1.32 V and -40 C
--------------------------------------------
At the crossings of 1.32 V and -40 C, outside the locked corners, the step bench's top plates fall
to -28.1 mV (ff) and -26.7 mV (ss) against -20 mV (``make crossed`` on commit 9e4175a). At ff the
lowest point is 0.08 ns after the sampled channel's S_T gate has fallen halfway, where S_T turns off
and REL begins to release the bottom plates, the two kicks of 'Top plates below -0.02 V with the
drawn sampler'; which of them sets it at this crossing was not separated. With the 8-unit reference
switches at 1.2 um the same crossings read -24.7 and -23.5 mV (commit 9648d61); the 2.4 um switches
were kept, because they hold the words at ss_cold within 0.56 LSB of the ideal transfer instead of
1.13 LSB. That note's attempts on the S_T and STB drivers were run at the locked corners only. The case is listed in
``signoff/pending`` (key ``crossed_corners``), and the locked corners read -17 to -19 mV.

Model bench over its six minutes
--------------------------------
The first extraction deck searched each threshold in five rounds from a bracket of +/-24 mV and
reset its ramps in 50 ps. Two samples at tt in parallel took 522 s of transient each (10,174 time
points, ``signoff sim signoff/nesta.toml model --corner tt --samples 2``), against the plan's six
minutes for the whole bench. Three changes brought it to 325 to 345 s (7,112 to 7,145 points):

- the ramp resets slowed to 1 ns, which changed neither the reads nor the time points much;
- the conversions of the ramps themselves taken as the first bracket of each threshold, because
  the rising ramp's conversion gives code 16 and the falling one code 15, so each threshold lies
  between their reads, and three search rounds in place of five; the first decision's threshold is
  then known within 3.4 to 3.6 mV and the last within 0.6 to 2.5 mV;
- the agreement bench's extraction continued in the sine run's own transient 128 slots later,
  instead of a reset and a second start from power-up.

With eight other runs on the machine the agreement bench still took 24.5 minutes for two samples in
parallel, against its 21-minute budget. The runs of the clean-clone CI run of commit 97fb91f add up
to about 110 minutes on eight cores, because its ramp and skew runs also took 1.6 to 2.0 times as
long as in the CI run of commit 0364618. The agreement bench now runs the sine and the extraction as two ngspice processes
side by side, with the same seed and the same deck, so the same devices in the same order; both
print the bias node of ``nesta_bias``, which the draws move, and the bench stops if the two differ.
The planted comparator fault runs the model bench with one search round instead of three
(``make model-check``), and the three sign-off configurations run side by side in ``.ci/run``.

The CI run of commit d29dfa6 then took 5,480 s. The fixed-level conversions that the bit weights
now need (next notes) make the extraction deck 160 ns longer. In the clean-clone CI run of commit
703f26c, with an agreement run of two samples and two model checks beside it for its first 50
minutes, the model bench took 382 to 541 s a sample (median 391 s), the agreement bench 1,194 to
1,355 s (median 1,221 s), the planted faults 541 s after every other check, and the whole run
5,583 s. The model check of the planted comparator fault now leaves the fixed levels out, which
took its deck from 382 to 222 ns. The clean-clone CI run of commit cefc754, with nothing beside
it, then took 5,327 s: the model bench 443 to 608 s a sample (median 468 s), the agreement bench
1,319 to 1,522 s (median 1,393 s) and the planted faults 430 s. The whole CI stays over its
60-minute budget on this machine, and the row stands in ``signoff/pending`` (key ``cpu_budget``).

Model words apart from the transistor words
-------------------------------------------
On the agreement bench at tt (two samples, ``signoff sim signoff/nesta.toml agree --corner tt
--samples 2``) the model and the transistor run differ on 20 and 14 of 128 words, while each is off
an ideal quantizer on about 20. The SNDR figures agree within 0.56 and 0.21 dB. Each parameter
of the model was set in turn to its nominal value and the model run again on the same words: the
thresholds, offsets, instants and noise moved the count by at most two words, and the bit weights
set to the gain times the nominal ratios (16, 8, 4, 2, 1 of 32) left 8 and 3 words apart. The steps
that the bench reads on the top plates are about 3% above nominal for the 4-unit weight and 4%
below for the 2-unit weight on both sides of every channel, while the carray bench reads the drawn
weights within 0.04 LSB. The plates still move by 0.3 to 0.6 mV between the read and the strobe,
which explains only a small part of it; the next note gives the cause and the fix. At ss_cold the agreement bench reads the model 1.21 and 1.89 dB below the transistors
(two samples, commit c712b33), so the agreement row misses there; with the nominal ratios the second
sample reads 0.3 dB and 5 words apart. The same weights gave the model's linearity record its
largest DNL, 0.17 to 0.47 LSB at codes 7, 23 and 24 (``make linearity`` of commit a23c236, two
samples at each corner, the most at ss_cold), beside the steps where the 8-unit weight switches;
the transistor ramp bench cannot resolve that below about 0.5 LSB.

Bit weights read along two paths only
-------------------------------------
The cause of the words apart is the plates themselves. Conversions of fixed levels at tt without
mismatch (one per code group of eight, reads 0.2 ns before each strobe) read the 4-unit step from
86.7 to 92.9 mV and the 2-unit step from 42.7 to 44.7 mV, depending on the decisions before it:
a 2-unit step on the side that took the 8-unit step reads 44.7 mV, on the side that took the
4-unit step 42.8 mV. The preamplifier's input devices load the plates with a capacitance that
moves with each plate's voltage and with the preamplifier's state, so a step of charge gives a step
of voltage that depends on where the plates are. The ramps' conversions (codes 16 and 15, paths
10000 and 01111) give the extreme values of every weight. Neighbour channels doing the same or
the opposite ramp moved no step by more than 0.01 of a unit, so the channels do not couple.

The weights are now the mean of each step over the ramps' two paths and four fixed-level
conversions a channel, at the middle of the code groups 24 to 27, 4 to 7, 20 to 23 and 8 to 11
(prefixes 110, 001, 101 and 010), in slots 8 to 23 of the extraction deck, before the searches.
The model was run again, offline, on the six agreement samples of commits 9d57e92 and c712b33
with weights from these reads (level runs of the same deck, seed and corner):

========================  ============  ==============  ===================
Weights from              Worst delta   Words apart     ss_cold sample 2
========================  ============  ==============  ===================
ramps alone (before)      1.89 dB       10 to 24        1.89 dB, 24 words
ramps and four levels     0.24 dB       7 to 11         0.01 dB, 7 words
ramps and six levels      0.44 dB       11 to 15        0.35 dB, 13 words
gain times nominal ratio  0.42 dB       4 to 9          0.18 dB, 4 words
========================  ============  ==============  ===================

The six levels add the prefixes 111 and 000; they cost eight more slots and agreed less well, so
the deck keeps four. The extraction deck is 160 ns longer (541 ns with three search rounds). The
planted comparator fault's model check (``make model-check``) leaves the levels out (``fixed = 0``),
as its figures are the thresholds and the SNDR's move; with one search round its deck is 222 ns.

Threshold search that crossed itself at ss_cold
-----------------------------------------------
In the clean-clone CI run of commit 97fb91f, one model run of eight at ss_cold (sample 4) stopped:
channel 2's last decision had gone low on a read of +0.39 mV and high on one of -0.24 mV. The
first read came from the falling ramp's conversion (codes 0111x) and the second from a search
conversion (1000x), so the decisions before the last one move its threshold by a few tenths of a
millivolt, and the plates still settle by as much between the read and the strobe. The search now
takes the middle of such an overlap up to 2 mV wide as the threshold and gives the overlap as its
bracket; a wider one still stops the bench.

Agreement runs stopped on their own draw check
----------------------------------------------
Both agreement runs at ss_cold (``signoff sim signoff/nesta.toml agree --corner ss_cold,ff_hot
--samples 2``, commit c712b33) stopped, because the bias node of ``nesta_bias`` read 1 and 4 uV
apart in the sine process and the extraction process, against a tolerance of 1 uV. The node also
follows the other input of each run by a few microvolts, while one mismatch sample moves it by
millivolts. The tolerance is now 20 uV, and the logs of those runs, evaluated again, gave 1.21 and
1.89 dB (the agreement row, open at ss_cold).

Power deck past its time limit with the routed logic
----------------------------------------------------
With the routed netlist and its clock tree in place of the synthesised logic, the power deck took
1,292 s at tt, past the bench's 19-minute limit, so the CI run of commit 71695a2 (stopped when
this was seen) would have lost the power row to a time-out. The deck now sets KLU, which gave the same figures to every printed digit
in 948 to 991 s (1,104 s beside eleven other runs), and the limit is 34 minutes.

Top plates below ground as an over-range input changes sign
-----------------------------------------------------------
An over-range input (pins at 1.3 V and 0 V at ff_hot) that changes sign took the top-plate
switches over the sg13_lv gate rating of 1.65 V. The last conversion leaves the bottom plates of
the lower side at VREFP. When TRK and PRE rise, S_B connects them to the pin, now at 0 V, while
only S_TP holds the top plate, and S_TP was 1 um. The plate, already at -0.2 V from the
conversion, followed them down before S_TP pulled it back, and the S_T dummies of the channels
that changed sign between two conversions read 1.66 V from gate to channel at ff_hot. A pin step
in the first 2.5 ns of tracking, before S_T closes, kicked the plate down by k times the whole
step: S_TP read 1.880 V from gate to drain at ff_hot and 1.785 V at tt, the plate -0.56 V. In
range the worst was 1.583 V. These are the figures of the rating bench, which swaps the pins 2 and
3 ns into a track window, on commit e1e98fd with the bench added (``signoff sim
signoff/nesta.toml rating --corner tt,ss_cold,ff_hot --at overrange=0,1``).

S_TP is now 6 um in two fingers. The widths were compared on the schematic sampler at ff_hot over
range, with the pin step 2.0 and 3.0 ns into tracking:

========  ======================  ====================
S_TP      Largest sampler gate    S_B drain to source
========  ======================  ====================
1 um      1.875, 1.892 V          1.445 V
4 um      1.650, 1.657 V          1.443 V
6 um      1.569, 1.569 V          1.462 V
8 um      1.553, 1.553 V          1.477 V
10 um     1.550, 1.550 V          1.486 V
========  ======================  ====================

From 8 um on the figure is the over-range conversion itself, in which the low plate sits at
-0.23 V for 25 ns with the dummy's gate at VDD. A wider S_TP pulls the higher plate down so fast at
the start of tracking that its bottom plates, which float from the reference release until S_B
turns on, dip to -0.2 V, and S_B nears 1.5 V from drain to source. On the drawn and extracted
sampler the rating bench now reads 1.298 and 1.435 V at tt, 1.171 and 1.236 V at ss_cold and
1.419 and 1.575 V at ff_hot (in range and over range), and S_B 1.454 V from drain to source at
ff_hot (1.431 V before). Each top plate carries 0.9 fF more wiring and the larger S_TP junction,
and the settle bench's top-plate gain k fell from 0.762, 0.785 and 0.723 to 0.747, 0.770 and
0.707 at tt, ss_cold and ff_hot.

The wider S_TP moved the skew bench (``signoff sim signoff/nesta.toml skew``, 8 samples at each
corner, before and after). The lowest star voltage came from the CK edge 5 ns before a sampling
edge, where the tracking channel's S_T and S_TP were both closed and the clock edge pulled its
plates to -0.125 V and the star to -0.047 V (tt without mismatch). The 6 um S_TP holds them at
-0.070 and -0.024 V there, and the lowest star is now the one after a release: -0.036, -0.033 and
-0.039 V at tt, ss_cold and ff_hot over 8 samples (-0.048, -0.035 and -0.052 V before), so
``star_floor`` is met. The top plates read -0.0222, -0.0225 and -0.0192 V (-0.021, -0.024 and
-0.020 V before), and ``skew_top_floor`` stays open. The spread rose from 2.30 to 3.42 ps at tt and
from 1.58 to 1.85 ps at ff_hot, and fell from 3.22 to 3.14 ps at ss_cold. Without mismatch at tt
channel 4 sampled 1.6 ps ahead of channels 1 to 3 (0.49 ps before). In that bench only channel 4's
rising read has another channel's PRE rising at its edge, because every PRE is high from power-up
in the first round. That S_TP now pulls its plates, held at 0.34 V, to VSS within 0.1 ns, while
channel 4's S_T turns off. With that PRE edge 2 ns later the same run reads 0.47 ps. The path from
those plates to channel 4's sample was not traced; the 2.3 fF of wiring between each top plate and
the star is one. In the converter every sampling edge has the next channel's PRE rising, from
plates left near the last decision's common mode.

The extracted sampler now has 62 devices instead of 52, two fingers for each S_TP, and it comes
before the channels in the netlist, so every mismatch sample of the whole-converter benches is a
new draw for the channels. The model bench at ff_hot read 29.39, 29.14 and 30.13 dB for samples 1
to 3 before and 29.40, 30.50 and 28.04 dB after, and no comparator threshold of a sample is the
same before and after. Sample 3 at ff_hot and at tt (28.04 and 28.81 dB) has channel 1's first-decision threshold
at -12.9 and -9.3 mV, and with every threshold set to zero the same parameters read 30.66 and
30.81 dB. The stretch row (29 dB) is missed there; the comparator and its offset bench are
unchanged (offset_sigma 3.76, 3.39 and 4.98 mV).

Two cases were left over the rating: S_B turning on over range (1.675 V from gate to bulk at
ff_hot) and a pin step just after a sampling edge. The next note takes up both. Outside the locked
corners, S_B reads 1.557 V from drain to source over range at ss, 1.32 V and -40 C, where the 1 um
S_TP gave about 1.54 V, and 1.503 V at ff, 1.32 V and -40 C (``make crossed``); they are listed
with the crossings.

The rating script first read the S_B figure only at the simulator's points, which fell on the
gate ramp differently with reltol 1e-3 and 1e-4 (1.589 and 1.655 V for the same circuit). It now
reads the end of the off state between two points, which gave 1.675 V for both.

Top plates dragged below ground after a sampling edge
-----------------------------------------------------
The rating bench now also swaps the pins once in each of six sampling slots, 0.15, 0.25, 0.35,
0.45, 0.6 and 0.8 ns after the CK edge (``--at edge=1``). Over range, the S_T dummy of the channel
just sampled reads 1.890 V from gate to channel at ff_hot (swap at 0.25 ns), 1.831 V at tt
(0.35 ns) and 1.728 V at ss_cold (0.6 ns), against 1.65 V. In range it reads 1.643, 1.562 and
1.445 V, and S_B stays at 1.404 V from gate to drain and 1.454 V from drain to source
(``signoff sim signoff/nesta.toml rating --corner tt,ss_cold,ff_hot --at overrange=0,1 --at
edge=0,1`` on commit 469c85e, extracted sampler, and the same in the clean-clone CI run of commit
39d3133).

G falls 0.21, 0.26 and 0.38 ns after the CK edge at ff_hot, tt and ss_cold, and releases the top
plate. S_B still passes a falling pin until REL has pulled its gate under the new pin level, about
0.2 ns after G at ff_hot and 0.45 ns at ss_cold, where the boot node has not begun to fall 0.22 ns
after G. In that window the floating top plate follows k times the step, until its junctions and
the S_TP and S_T channels, whose gates are at VSS, hold it near -0.57 V at ff_hot and -0.64 V at
ss_cold. The dummies' gates are at VDD by then, because the dummies must take back the S_T charge
as S_T opens. A swap that starts 60 ps before G falls at ff_hot pulls the plate to -0.39 V and the
floating star to -0.36 V while S_T is still closed, and S_T itself reads 1.706 V.

Three attempts, each recorded under ``signoff/attempts`` with its runs, were taken out:

- the pull-down stacks of both boot nodes doubled: the release fell from 0.161 to 0.142 ns at
  ff_hot, but the worst swaps start before REL reaches the stack, and the figures stayed at 1.889,
  1.830 and 1.728 V while the ramp driver's headroom fell by about 0.1 V;
- the dummies turned on about 0.3 ns after S_T opens, through a delay in ``nesta_sampctl``:
  1.694, 1.654 and 1.579 V, now from S_T during the swap at G and from a star dummy, but the
  uncompensated S_T charge took the settle bench's top plates to -0.038 to -0.054 V, against the
  -0.02 V of ``settle_top_floor``, which is otherwise met;
- the top-plate and star dummies replaced by 11.6 fF of cap_cmim on the same gate lines (schematic
  sampler): 1.788, 1.700 and 1.664 V, now from S_T itself, with the pedestal at 34 to 49 mV against
  50 mV and S_B at 1.525 V from drain to source at ff_hot.

A swap that starts as G falls reaches the plate before S_B can open at any release speed, and S_B
must open after S_G for the global top-plate sampling to set the instant. The plate's junctions
and the channels of S_TP and S_T only hold it near -0.57 V, so every device whose gate is at VDD
on that plate sees more than 1.65 V: the dummies, which the top-plate floor needs at once, and S_T
while it turns off. The row ``sampler_edge_gate_rating_overrange`` stays open with 1.890 V at
ff_hot. In range the case is met at the three locked corners, with 7 mV to spare at ff_hot.

The S_B reading of the last note was no rating case. An NMOS whose gate is above its bulk has a
depleted or inverted surface that follows its source and drain, so the oxide sees gate to source
and gate to drain, which are counted. The rating script's pairs report now counts gate to bulk
only with the gate on the accumulating side (below the bulk for an NMOS, above it for a PMOS), and
S_B reads 1.397 V over range at ff_hot, from gate to drain. The headroom figures of the ramp
driver and the comparator keep the off-state rule.
