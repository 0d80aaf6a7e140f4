Settling figure read from normal holds
======================================

The first settling measurement read 198 mV at tt, where the circuit settled to 0.03 mV.

Cause: bench/post.py took every hold whose p2 was still high 200 ns after it started. The two normal
holds at the start of the step bench were followed, 200 ns later, by a stretched hold, so each was
compared with a different sample.

Fix: each hold now ends at p2's next falling edge, and only a hold that lasts past the 200 ns read is a
stretched one. tests/test_post.py keeps the case of two normal holds ahead of a stretched one.
