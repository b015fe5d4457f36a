from setuptools import Extension, setup

# -ffp-contract=off keeps every sum and product rounded as in Python, so ties break the same way;
# no -march, so that the module runs on any x86-64 machine
setup(ext_modules=[Extension("sulvo._maze", ["sulvo/_maze.c"], extra_compile_args=["-O2", "-ffp-contract=off"])])
