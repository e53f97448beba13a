"""Sign-off benches, one module a bench"""
