from lynx.cli import main

raise SystemExit(main())
