# Test inputs

| files | made by |
|---|---|
| figures_good_tt.txt, figures_good_ss.txt, figures_good_ff.txt | the output of `signoff sim signoff/dco.toml cells --corner C` on the extracted cells, recorded unchanged |
| figures_missing.txt, figures_garbled.txt, figures_none.txt, figures_nan.txt | figures_good_tt.txt with one figure dropped, one `=` removed, one value replaced by `none` and one by `nan` |
| figures_failed_measure.txt | the output of `signoff sim` on a scratch copy of the cell bench whose measure d1r found nothing, recorded unchanged |
| figures_config.toml, figures_limits.toml | a configuration and its included limits with the three corners of the specification |
| layout_sizes_without_mn3.toml, layout_sizes_with_mn4.toml | the dco_stdc table of designs/dco/sizes.toml with MN3 removed and with an extra MN4 |
