# Results table cases

small/ is written by hand. Its report.json and spec/values.csv follow the sign-off command's format, and the tests in tests/test_results_table.py spoil copies of it.

ci644/ holds the report.json and spec/values.csv that the sign-off command wrote in the CI run on commit 644fb96, unchanged, beside that commit's signoff/txpll.toml and signoff/txpll.limits.toml (as limits.toml, with the include line changed to match).
