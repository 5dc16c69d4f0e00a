from seacdac.cli import main

raise SystemExit(main())
