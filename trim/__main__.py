from trim.run import main

main()
