* NULL-wait case: a deck that lists no arcs
*@ hold 1000
