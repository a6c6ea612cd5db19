"""The benches dunrake runs itself, a module a bench, over the shared runs and row judging of
judge.py; not a sign-off."""
