# Design failures

Each design failure met while building Varsyn, with its cause and fix, newest last. Figures name
the run that showed them.
