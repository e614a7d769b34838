Design failures
===============

No block has failed a bench yet: the macro, well-bias and offset benches have not run to the
end. Each failure met from here on gets a short entry with its cause and fix.
