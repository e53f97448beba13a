"""Block measurements for the phase-domain model, one module a block"""
