include = "signoff/csdac9.toml"

# A second simulation of the dc bench for tests/test_bench_comparison.py, run at a corner's
# nominal point only. No row reads it.
[[bench]]
name = "operating_points"
deck = "tests/cases/bench_comparison/operating_points.sp"
post = "python3 benches/dc_post.py"
