Kit agreement
=============

At the kit's own corner, tt_025C_1v80, each library gets a kit-comparison library with
independent pairs: the setup with the hold held large, and the hold with the setup held large,
each at 10% pushout. signoff compares it with the kit's tables at that corner. Its reference
check bounds the median error of the delay and slew tables, and the locked goal
``kit_median_error_tt_025C_1v80_constraints_pct`` bounds the median error of the setup and hold
tables. An error is the difference from the kit's entry over the larger of that entry and
20 ps, so a hold near zero does not count as a large share.

==========  ======================  =========================
Library     Netlists                Bound, both medians
==========  ======================  =========================
hdll        converted from CDL      25%
hd          extracted with Magic    10%
==========  ======================  =========================

A cell whose constraint median misses its bound is left out of the kit-comparison library. It
is listed in ``sets/left-out`` and on ``signoff/pending`` with its median, and it goes into a
library of its own under ``build/lib/SET/left-out``, which playback reads and which is never
delivered. The delays, slews and constraints of that cell at the delivered corners are not
affected: they are judged there by signoff's own runs and by playback.

Medians per cell
----------------

=======  ========  ===========  ================  ===============  ============
Library  Cell      Constraints  Delays and slews  Bound            In the kit
                   median       median                             library
=======  ========  ===========  ================  ===============  ============
hdll     dfrtp_2   21.96%       12.32%            25%              yes
hd       dfxtp_1   11.07%       5.23%             10%              no
hd       dfrtp_2   14.58%       3.60%             10%              no
=======  ========  ===========  ================  ===============  ============

Every figure comes from the full set of commit 31a41f2 (``make -j 8 full`` in a clean clone,
with ngspice in the kit's compatibility mode) and from the signoff runs below on its
libraries. The same runs on the full set of commit f7c9672 gave the same figures, and on
``make -j 8 full`` at commit b6f7147 the same except 11.05% for the constraints of hd
dfxtp_1, because the held-large offsets of DR-29 moved its independent endpoints by under
0.1 ps.

* hdll dfrtp_2: ``signoff run signoff/hdll-kit.toml -D set=full`` on the full set's
  kit-comparison library, which passed (SIGNOFF PASS). ``make check`` runs the same on the
  committed library on every landing.
* hd dfxtp_1 and dfrtp_2: ``signoff run signoff/hd-kit.toml -D set=full-left-out --only
  reference`` on the full set's left-out library, which holds both cells, gives one median over
  both cells (11.26% for constraints, 4.41% for delays and slews). The figure of each cell comes
  from the same run on a set file that names that cell alone (a copy of the left-out set file
  with one cell, not committed). ``make check`` measures the median over both cells on the
  committed left-out library on every landing.

The delays and slews of the hd cells agree with the kit well inside 10%, which tells us that
the extracted netlists and the ramps are close to what the kit was characterised on. Their
setup and hold do not.

Both hd cells miss the 10% bound, so the hd kit-comparison library holds no cell. signoff
cannot judge a library without a cell, so ``make check`` prints the reason from
``scripts/left_out.py`` in place of the hd-kit verdict, and runs signoff's reference check
alone on the committed left-out library (``liberty/left-out/``) to measure the two cells'
median on every landing. Its verdict is PARTIAL, which signs nothing off.

Drift with clock slew
---------------------

Split by the clock slew of the table (index_1, 0.01, 0.5 and 1.5 ns), our setup lies above the
kit's by more, and our hold below it by more, as the clock slows. For hd dfxtp_1, our setup
minus the kit's is +11 to +46 ps at 0.01 ns and +25 to +72 ps at 1.5 ns, and our hold minus the
kit's is -3 to +21 ps at 0.01 ns and -33 to -10 ps at 1.5 ns (six entries per clock slew,
both data edges). The clock-to-Q delays show the same drift: at the third load, our cell_rise
is 4.9 ps above the kit's at 0.01 ns and 26.6 ps below it at 1.5 ns, and cell_fall 22.0 ps
above and 3.9 ps below. hd dfrtp_2 moves the same way: its setup lies +4 to +38 ps above the
kit's at 0.01 ns and +32 to +66 ps at 1.5 ns, its hold -5 to +14 ps and -39 to -16 ps, and at
the third load its cell_rise moves from 17.3 ps above to 13.2 ps below and its cell_fall from
30.6 ps to 4.6 ps above. Its clear arc, RESET_B to Q, which has no clock edge in it, shows no
such drift (1.6 ps above and 1.8 ps below at the same points). All three
read as if the flip-flop saw our clock edge about 25 to 30 ps earlier than the kit's at a
1.5 ns clock slew, about 0.02 of the slew. These differences come from signoff's
``models/reference.tt_025C_1v80.csv`` of the hd run above. Finding what causes the drift is the
next piece of work. It is the case of the plan's design review titled "Straight ramps on
C-extracted hd netlists may not reach the kit's 10% constraint median", and the Design review
holds its outcome for the hd cells as case HD-1.
