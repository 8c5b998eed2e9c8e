# A run folder tree for tests/test_datasheet.py

The post scripts' figures (post.log) of real runs at commit 444d668, on transistors with
the extracted ladder, 2026-12-25 UTC, laid out as a whole run's build/signoff/stil/spec/:

- lin/tt_sample_1, lin/tt_sample_2: `signoff sim signoff/stil.toml lin --corner tt --samples 2`
  (14:52-14:58)
- lin_lp_narrow/tt: `signoff sim signoff/stil.toml lin_lp_narrow --corner tt` (14:52-14:54)
- lin_lp_wide/tt: `signoff sim signoff/stil.toml lin_lp_wide --corner tt` (15:00-15:03)

Only post.log is kept; the test reads the range ends (v0_<range>_mv, v255_<range>_mv) from it.
