// No module follows.
