logic: left edge near code 0 not found
======================================

With every wire load doubled, the model bench trained 17 of 18 pins at tt and ff, and one pin ended
40 to 48 ps from its centre with its FAILED bit set. The case was rebuilt on the logic bench with a
linear line of 291 codes a period, an untracked path of 138.7 ps (u = 161) and 111 ps eyes. The pin
with +12.3 ps of skew failed and was restored to code 26, 38.8 ps from its centre.

The centre of that pin lies at code 72, one code below a quarter of the master code (73), and its
eye spans codes 7 to 137. The sweep read it as codes 9 to 138. The self-synchronising checker fails
the first clean word after a run of errors, and on the bench the verdicts trail the code history by
about one code, so the left edge came two codes late. The centre was taken as 74 and not moved. The edge
search then walked down from 74 and gave up as soon as the target reached code 0. The failing words of
codes 6 and below were still in the checker's pipeline at that point, so the edge at code 7 was
declared to lie beyond code 0. A wide eye places its left edge within LAT codes of code 0 whenever its
centre sits near a quarter of the master code.

Two changes were made in train:

- The left search holds the line at code 0 until the words of the codes above it have been judged
  and code 0 itself has passed twice. The judged code counts down from LAT while the line rests there.
- A centre that the edge search finds more than one code outside the quarter-to-three-quarter window
  is moved one UI once more, and both edges are searched again from there. With only the first change,
  the same pin on a line of 291.3 codes a period trained to code 71, within 0.5 ps of its centre but
  two codes below the window that the bench asserts.

The skew_sweep case of the logic bench covers this. With the old train it fails on the pin at +12.3 ps
(code 26, 38.8 ps off) and on the 260-code line (38.3 ps off). With the fix every pin of its eight
lines trains within 3.0 ps of its centre. The training scenario of the model bench at tt with doubled
wire loads, run again through tb/run_scenario.py, now trains all 18 pins within 0.91 ps, and the pin
at +12.3 ps ends at code 72, 0.01 ps from its centre.
