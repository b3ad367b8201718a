# Search cases

The search tests start these scripts in place of `ossa search-worker`, one process per worker, and read one answer per request line. The table gives the answer of each.

| case | answer to each request |
|------|------------------------|
| worker_echo.tcl | `ok` and a list of its process id and the request |
| worker_failed.tcl | `failed` and a message |
| worker_exit.tcl | none, it exits before it reads |
| worker_garbage.tcl | the text of its first argument, which is no answer of a worker |
